// ----------------------------------------------------------------------------
// parameters.cpp    text form of the loop model parameters
// ----------------------------------------------------------------------------
#include "model/parameters.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kitspan::model {

namespace {

using Values = std::vector<double>;

struct Failure : std::runtime_error {
    Failure(const std::string& path, const std::string& key, const std::string& what)
        : std::runtime_error(path + ": key " + key + ": " + what) {}
};

// ----------------------------------------------------------------------------
// Key table
// ----------------------------------------------------------------------------

// Every key with the field that holds it. A scalar takes exactly one value,
// a list one or more; curves are checked for length and order afterwards.
struct Key {
    std::string name;
    bool list;
    std::function<Values&(Parameters&)> list_field;
    std::function<double&(Parameters&)> scalar_field;
};

std::vector<Key> keys() {
    std::vector<Key> table;
    auto scalar = [&](const std::string& name, double Parameters::*field) {
        table.push_back({name, false, nullptr, [field](Parameters& p) -> double& { return p.*field; }});
    };
    auto list = [&](const std::string& name, std::function<Values&(Parameters&)> field) {
        table.push_back({name, true, std::move(field), nullptr});
    };

    scalar("cap_scale", &Parameters::cap_scale);
    scalar("vdd", &Parameters::vdd);

    list("charge_c1_phase_s", [](Parameters& p) -> Values& { return p.charge_c1.x; });
    list("charge_c1_c",       [](Parameters& p) -> Values& { return p.charge_c1.y; });
    list("charge_vbp_phase_s", [](Parameters& p) -> Values& { return p.charge_vbp.x; });
    list("charge_vbp_c",       [](Parameters& p) -> Values& { return p.charge_vbp.y; });

    // the four pump curves share one vctrl axis, which is copied out after reading
    list("pump_vctrl_v", [](Parameters& p) -> Values& { return p.pump1_up.x; });
    list("pump1_up_a",   [](Parameters& p) -> Values& { return p.pump1_up.y; });
    list("pump1_dn_a",   [](Parameters& p) -> Values& { return p.pump1_dn.y; });
    list("pump2_up_a",   [](Parameters& p) -> Values& { return p.pump2_up.y; });
    list("pump2_dn_a",   [](Parameters& p) -> Values& { return p.pump2_dn.y; });

    for (int b = 0; b < bands; ++b) {
        const std::string prefix = "band" + std::to_string(b) + "_";
        list(prefix + "vctrl_v",      [b](Parameters& p) -> Values& { return p.band[b].frequency.x; });
        list(prefix + "frequency_hz", [b](Parameters& p) -> Values& { return p.band[b].frequency.y; });
        table.push_back({prefix + "kvbp_hz_per_v", false, nullptr,
                         [b](Parameters& p) -> double& { return p.band[b].kvbp; }});
        table.push_back({prefix + "c1_f", false, nullptr,
                         [b](Parameters& p) -> double& { return p.band[b].c1; }});
    }

    scalar("c1_leak_a",          &Parameters::c1_leak);
    list("vbp_resistance_vctrl_v", [](Parameters& p) -> Values& { return p.vbp_resistance.x; });
    list("vbp_resistance_ohm",     [](Parameters& p) -> Values& { return p.vbp_resistance.y; });
    scalar("vbp_pole_hz",        &Parameters::vbp_pole);
    scalar("replica_bw_hz",      &Parameters::replica_bw);
    scalar("reset_pulse_s",      &Parameters::reset_pulse);
    scalar("narrow_window_s",    &Parameters::narrow_window);
    scalar("divider_delay_s",    &Parameters::divider_delay);
    scalar("startup_level_v",    &Parameters::startup_level);
    scalar("startup_time_s",     &Parameters::startup_time);
    return table;
}

// ----------------------------------------------------------------------------
// Checks shared by reading and writing
// ----------------------------------------------------------------------------

void check_curve(const std::string& path, const std::string& x_key, const std::string& y_key,
                 const Curve& curve, std::size_t fewest) {
    if (curve.x.size() != curve.y.size())
        throw Failure(path, y_key, std::to_string(curve.y.size()) + " values against " +
                                       std::to_string(curve.x.size()) + " in " + x_key);
    if (curve.x.size() < fewest)
        throw Failure(path, x_key, "at least " + std::to_string(fewest) + " points needed");
    for (std::size_t k = 0; k < curve.x.size(); ++k) {
        if (!std::isfinite(curve.x[k])) throw Failure(path, x_key, "value is not finite");
        if (!std::isfinite(curve.y[k])) throw Failure(path, y_key, "value is not finite");
        if (k > 0 && !(curve.x[k] > curve.x[k - 1])) throw Failure(path, x_key, "values must rise");
    }
}

void check_positive(const std::string& path, const std::string& key, double value, bool zero_allowed = false) {
    if (!std::isfinite(value) || value < 0 || (!zero_allowed && value == 0))
        throw Failure(path, key, zero_allowed ? "must not be negative" : "must be positive");
}

void check(const Parameters& p, const std::string& path) {
    if (p.corner.empty() || p.corner.find_first_of(" \t#=") != std::string::npos)
        throw Failure(path, "corner", "must be one word");
    check_positive(path, "cap_scale", p.cap_scale);
    check_positive(path, "vdd", p.vdd);

    check_curve(path, "charge_c1_phase_s", "charge_c1_c", p.charge_c1, 2);
    check_curve(path, "charge_vbp_phase_s", "charge_vbp_c", p.charge_vbp, 2);
    check_curve(path, "pump_vctrl_v", "pump1_up_a", p.pump1_up, 2);
    const std::pair<const Curve*, const char*> pumps[] = {
        {&p.pump1_dn, "pump1_dn_a"}, {&p.pump2_up, "pump2_up_a"}, {&p.pump2_dn, "pump2_dn_a"}};
    for (const auto& [curve, key] : pumps) {
        if (curve->x != p.pump1_up.x) throw Failure(path, key, "its vctrl axis differs from pump_vctrl_v");
        check_curve(path, "pump_vctrl_v", key, *curve, 2);
    }

    for (int b = 0; b < bands; ++b) {
        const std::string prefix = "band" + std::to_string(b) + "_";
        check_curve(path, prefix + "vctrl_v", prefix + "frequency_hz", p.band[b].frequency, 3);
        for (double f : p.band[b].frequency.y) check_positive(path, prefix + "frequency_hz", f);
        if (!std::isfinite(p.band[b].kvbp)) throw Failure(path, prefix + "kvbp_hz_per_v", "value is not finite");
        check_positive(path, prefix + "c1_f", p.band[b].c1);
    }

    if (!std::isfinite(p.c1_leak)) throw Failure(path, "c1_leak_a", "value is not finite");
    check_curve(path, "vbp_resistance_vctrl_v", "vbp_resistance_ohm", p.vbp_resistance, 1);
    for (double r : p.vbp_resistance.y) check_positive(path, "vbp_resistance_ohm", r);
    check_positive(path, "vbp_pole_hz", p.vbp_pole);
    check_positive(path, "replica_bw_hz", p.replica_bw);
    check_positive(path, "reset_pulse_s", p.reset_pulse, true);
    check_positive(path, "narrow_window_s", p.narrow_window);
    check_positive(path, "divider_delay_s", p.divider_delay, true);
    check_positive(path, "startup_level_v", p.startup_level);
    check_positive(path, "startup_time_s", p.startup_time);
}

std::string trim(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t\r") - first + 1);
}

double number(const std::string& path, const std::string& key, const std::string& token) {
    errno = 0;
    char* end = nullptr;
    const double value = std::strtod(token.c_str(), &end);
    if (end == token.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Failure(path, key, "'" + token + "' is not a number");
    return value;
}

}  // namespace

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

Parameters read_parameters(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be opened");

    const std::vector<Key> table = keys();
    Parameters parameters;
    std::set<std::string> seen;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        const std::string where = path + ":" + std::to_string(number_of_line);
        line = trim(line.substr(0, line.find('#')));
        if (line.empty()) continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos) throw std::runtime_error(where + ": no '=' in '" + line + "'");
        const std::string name = trim(line.substr(0, equals));
        if (name.empty() || name.find_first_of(" \t") != std::string::npos)
            throw std::runtime_error(where + ": '" + name + "' is not a key");
        std::vector<std::string> tokens;
        std::istringstream words(line.substr(equals + 1));
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) throw Failure(where, name, "no value");
        if (!seen.insert(name).second) throw Failure(where, name, "given more than once");

        if (name == "corner") {
            if (tokens.size() != 1) throw Failure(where, name, "one word expected");
            parameters.corner = tokens[0];
            continue;
        }
        auto key = std::find_if(table.begin(), table.end(), [&](const Key& k) { return k.name == name; });
        if (key == table.end()) throw Failure(where, name, "unknown");
        if (!key->list) {
            if (tokens.size() != 1) throw Failure(where, name, "one value expected, " + std::to_string(tokens.size()) + " given");
            key->scalar_field(parameters) = number(where, name, tokens[0]);
            continue;
        }
        Values& values = key->list_field(parameters);
        for (const auto& token : tokens) values.push_back(number(where, name, token));
    }

    if (!seen.count("corner")) throw Failure(path, "corner", "missing");
    for (const Key& key : table)
        if (!seen.count(key.name)) throw Failure(path, key.name, "missing");

    parameters.pump1_dn.x = parameters.pump2_up.x = parameters.pump2_dn.x = parameters.pump1_up.x;
    check(parameters, path);
    return parameters;
}

// ----------------------------------------------------------------------------
// Writing
// ----------------------------------------------------------------------------

void write_parameters(const Parameters& parameters, const std::string& path) {
    check(parameters, path);

    Parameters copy = parameters;
    std::ostringstream text;
    auto put = [&text](const std::string& name, const std::string& values) {
        char head[40];
        std::snprintf(head, sizeof head, "%-24s = ", name.c_str());
        text << head << values << '\n';
    };
    auto format = [](const Values& values) {
        std::string line;
        char cell[32];
        for (double value : values) {
            std::snprintf(cell, sizeof cell, "%s%.12g", line.empty() ? "" : " ", value);
            line += cell;
        }
        return line;
    };

    put("corner", parameters.corner);
    for (const Key& key : keys()) {
        if (key.list) put(key.name, format(key.list_field(copy)));
        else put(key.name, format({key.scalar_field(copy)}));
    }

    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot be written");
    file << text.str();
    if (!file.flush()) throw std::runtime_error(path + ": write failed");
}

}  // namespace kitspan::model
