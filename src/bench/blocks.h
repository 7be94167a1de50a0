// ----------------------------------------------------------------------------
// blocks.h    block figures and worst cases for the model bench
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cctype>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace kitspan::bench::blocks {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Small-signal figures
// ----------------------------------------------------------------------------

// First frequency at which the magnitude falls below the first point's over
// sqrt(2), interpolated on a log scale between the two samples around it
inline double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& magnitude) {
    if (frequency.size() < 2 || frequency.size() != magnitude.size()) throw Error("corner frequency: no sweep to read");
    const double reference = magnitude.front();
    if (!(reference > 0) || !std::isfinite(reference)) throw Error("corner frequency: the sweep starts at no level");
    const double level = reference / std::sqrt(2.0);
    for (size_t k = 1; k < frequency.size(); ++k) {
        if (!std::isfinite(magnitude[k]) || !(frequency[k] > frequency[k - 1]))
            throw Error("corner frequency: garbled sweep");
        if (magnitude[k] >= level) continue;
        double share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k]);
        return std::exp(std::log(frequency[k - 1]) + share * (std::log(frequency[k]) - std::log(frequency[k - 1])));
    }
    throw Error("corner frequency: no -3 dB point inside the sweep");
}

// ----------------------------------------------------------------------------
// Worst case over ratios and capacitor extremes
// ----------------------------------------------------------------------------

struct Case {
    int ratio = 0;
    double cap_scale = 0;
    double value = 0;
};

// Distance of fref over bandwidth inside the specification's window, as a
// log ratio so that both edges weigh alike; negative outside the window
inline double window_margin(double ratio_to_bandwidth, double low = 15, double high = 40) {
    if (!(ratio_to_bandwidth > 0) || !std::isfinite(ratio_to_bandwidth)) return -1e300;
    return std::min(std::log(ratio_to_bandwidth / low), std::log(high / ratio_to_bandwidth));
}

struct Spread {
    Case worst;
    Case least;
    Case greatest;
};

// For the bandwidth window: worst is the case farthest outside the window or
// closest to its edge
inline Spread window_spread(const std::vector<Case>& cases, double low = 15, double high = 40) {
    if (cases.empty()) throw Error("no case to judge");
    Spread spread{cases.front(), cases.front(), cases.front()};
    for (const Case& each : cases) {
        if (!std::isfinite(each.value)) throw Error("a case gave no finite figure");
        if (window_margin(each.value, low, high) < window_margin(spread.worst.value, low, high)) spread.worst = each;
        if (each.value < spread.least.value) spread.least = each;
        if (each.value > spread.greatest.value) spread.greatest = each;
    }
    return spread;
}

// For a row with a maximum: worst is the greatest
inline Case greatest(const std::vector<Case>& cases) {
    if (cases.empty()) throw Error("no case to judge");
    Case worst = cases.front();
    for (const Case& each : cases) {
        if (!std::isfinite(each.value)) throw Error("a case gave no finite figure");
        if (each.value > worst.value) worst = each;
    }
    return worst;
}

// ----------------------------------------------------------------------------
// Tuning at the other capacitor extreme
// ----------------------------------------------------------------------------

// Ratio of a band's frequency at vdd/2 at the other extreme to the one at the
// measured extreme. A ratio far from 1 means the two runs are not the same band.
inline double middle_ratio(double measured, double other) {
    if (!(measured > 0) || !(other > 0) || !std::isfinite(measured) || !std::isfinite(other))
        throw Error("middle ratio: a point at vdd/2 is not a frequency");
    const double ratio = other / measured;
    if (ratio < 0.8 || ratio > 1.25) throw Error("middle ratio: the points at vdd/2 differ by more than a quarter");
    return ratio;
}

inline std::vector<double> scaled(const std::vector<double>& values, double ratio) {
    if (values.empty()) throw Error("scaled: no points");
    std::vector<double> result;
    for (double value : values) {
        if (!std::isfinite(value)) throw Error("scaled: a point is not a number");
        result.push_back(value * ratio);
    }
    return result;
}

// Every band's frequency at vdd/2 at the other extreme from the bands run
// there. The change of period between the extremes is taken as a quadratic
// in the band number through three run bands, which held every band within
// 0.03% at tt. Bands that ran keep their own frequency.
inline std::vector<double> other_middles(const std::vector<double>& measured, const std::map<int, double>& own) {
    if (own.size() != 3) throw Error("other middles: three bands must run at the other extreme");
    std::vector<double> band, change;
    for (const auto& [index, frequency] : own) {
        if (index < 0 || index >= int(measured.size())) throw Error("other middles: no such band");
        middle_ratio(measured[index], frequency);
        band.push_back(index);
        change.push_back(1 / frequency - 1 / measured[index]);
    }
    std::vector<double> result;
    for (size_t k = 0; k < measured.size(); ++k) {
        if (!(measured[k] > 0) || !std::isfinite(measured[k])) throw Error("other middles: a point at vdd/2 is not a frequency");
        if (auto found = own.find(int(k)); found != own.end()) {
            result.push_back(found->second);
            continue;
        }
        double period = 1 / measured[k];
        for (size_t i = 0; i < 3; ++i) {
            double weight = change[i];
            for (size_t j = 0; j < 3; ++j)
                if (j != i) weight *= (double(k) - band[j]) / (band[i] - band[j]);
            period += weight;
        }
        if (!(period > 0)) throw Error("other middles: the fitted period is not positive");
        result.push_back(middle_ratio(measured[k], 1 / period) * measured[k]);
    }
    return result;
}

// ----------------------------------------------------------------------------
// Charge per cycle at the other capacitor extreme
// ----------------------------------------------------------------------------

// The other extreme's own points near zero error, and beyond them on each
// side the measured extreme's curve shifted to meet the outermost own point.
// Between the extremes the curve differs by a step of near-constant charge
// either side of zero (an edge that moves with cap_scale), not by a factor.
struct Spliced {
    std::vector<double> x, y;
    double shift_low = 0;    // added to the measured curve below the own points
    double shift_high = 0;   // and above them
};

inline double linear_at(const std::vector<double>& x, const std::vector<double>& y, double at) {
    auto after = std::lower_bound(x.begin(), x.end(), at);
    if (after == x.end()) return y.back();
    if (after == x.begin()) return y.front();
    size_t k = after - x.begin();
    return y[k - 1] + (at - x[k - 1]) / (x[k] - x[k - 1]) * (y[k] - y[k - 1]);
}

inline Spliced spliced_charge(const std::vector<double>& whole_x, const std::vector<double>& whole_y,
                              const std::vector<double>& own_x, const std::vector<double>& own_y) {
    auto check = [](const std::vector<double>& x, const std::vector<double>& y, const char* what) {
        if (x.size() != y.size() || x.size() < 3) throw Error(std::string("spliced charge: ") + what + " has fewer than three points");
        for (size_t k = 0; k < x.size(); ++k) {
            if (!std::isfinite(x[k]) || !std::isfinite(y[k])) throw Error(std::string("spliced charge: ") + what + " holds a point that is not a number");
            if (k > 0 && !(x[k] > x[k - 1])) throw Error(std::string("spliced charge: ") + what + " does not rise in phase error");
        }
    };
    check(whole_x, whole_y, "the measured curve");
    check(own_x, own_y, "the own points");
    if (!(own_x.front() < 0 && own_x.back() > 0)) throw Error("spliced charge: the own points do not span zero error");
    if (own_x.front() < whole_x.front() || own_x.back() > whole_x.back())
        throw Error("spliced charge: the own points reach past the measured curve");

    // the measured curve's samples are kept only where they lie a clear
    // quarter of the own points' spacing outside them
    const double gap = 0.25 * (own_x.back() - own_x.front()) / double(own_x.size() - 1);
    Spliced result;
    result.shift_low = own_y.front() - linear_at(whole_x, whole_y, own_x.front());
    result.shift_high = own_y.back() - linear_at(whole_x, whole_y, own_x.back());
    for (size_t k = 0; k < whole_x.size(); ++k)
        if (whole_x[k] < own_x.front() - gap) {
            result.x.push_back(whole_x[k]);
            result.y.push_back(whole_y[k] + result.shift_low);
        }
    result.x.insert(result.x.end(), own_x.begin(), own_x.end());
    result.y.insert(result.y.end(), own_y.begin(), own_y.end());
    for (size_t k = 0; k < whole_x.size(); ++k)
        if (whole_x[k] > own_x.back() + gap) {
            result.x.push_back(whole_x[k]);
            result.y.push_back(whole_y[k] + result.shift_high);
        }
    return result;
}

// ----------------------------------------------------------------------------
// Area estimate from the netlists
// ----------------------------------------------------------------------------

// SPICE number with an optional scale suffix (2e-08, 40n, 9.000p, 1meg)
inline double spice_number(const std::string& text) {
    size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Error("not a number: '" + text + "'");
    }
    std::string suffix;
    for (char c : text.substr(used)) suffix += char(std::tolower(static_cast<unsigned char>(c)));
    static const std::map<std::string, double> scales = {{"t", 1e12}, {"g", 1e9},  {"meg", 1e6}, {"k", 1e3},
                                                         {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9},  {"p", 1e-12},
                                                         {"f", 1e-15}};
    if (suffix.empty()) return value;
    for (const auto& [name, scale] : scales)
        if (suffix.rfind(name, 0) == 0 && (name != "m" || suffix.rfind("meg", 0) != 0)) {
            bool unit_only = true;
            for (char c : suffix.substr(name.size())) unit_only = unit_only && std::isalpha(static_cast<unsigned char>(c));
            if (unit_only) return value * scale;
        }
    throw Error("not a number: '" + text + "'");
}

struct Area {
    double fin_pitches = 0;      // fins, each weighted by its gate length over 20 nm
    double capacitance = 0;      // F of drawn capacitors, at cap_scale 1
    double devices_um2 = 0;
    double capacitors_um2 = 0;
    double total_um2() const { return devices_um2 + capacitors_um2; }
};

struct Cell {
    double fin_pitches = 0;
    double capacitance = 0;
    std::vector<std::string> instances;   // subcircuit names, one entry per instance
};

// Subcircuits of a netlist with their fins, drawn capacitors and instances.
// Wire loads (values that carry wire_scale) and kit parasitics (plain values)
// are not drawn capacitors; a drawn one is a value in braces times cap_scale.
inline std::map<std::string, Cell> read_cells(const std::string& netlist) {
    std::map<std::string, Cell> cells;
    std::istringstream in(netlist);
    std::string line, joined, current;
    std::vector<std::string> lines;
    while (std::getline(in, line)) {
        if (!line.empty() && line[0] == '+') {
            joined += ' ' + line.substr(1);
            continue;
        }
        if (!joined.empty()) lines.push_back(joined);
        joined = line;
    }
    if (!joined.empty()) lines.push_back(joined);

    auto lower = [](std::string text) {
        for (char& c : text) c = char(std::tolower(static_cast<unsigned char>(c)));
        return text;
    };
    for (std::string text : lines) {
        size_t comment = text.find('$');
        if (comment != std::string::npos) text.resize(comment);
        std::istringstream words(text);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty() || tokens[0][0] == '*') continue;
        const std::string first = lower(tokens[0]);
        if (first == ".subckt") {
            if (tokens.size() < 2) throw Error("a .subckt line without a name");
            current = tokens[1];
            cells[current];
            continue;
        }
        if (first == ".ends") {
            current.clear();
            continue;
        }
        if (current.empty()) continue;
        Cell& cell = cells[current];
        const char kind = first[0];
        if (kind == 'n' || kind == 'm') {
            double fins = -1, length = -1;
            for (const std::string& token : tokens) {
                std::string key = lower(token);
                if (key.rfind("nfin=", 0) == 0) fins = spice_number(token.substr(5));
                if (key.rfind("l=", 0) == 0) length = spice_number(token.substr(2));
            }
            if (fins <= 0 || length <= 0) throw Error("device without nfin or l in " + current + ": " + tokens[0]);
            cell.fin_pitches += fins * std::max(1.0, std::round(length / 20e-9));
        } else if (kind == 'c') {
            if (tokens.size() < 4) throw Error("capacitor without a value in " + current + ": " + tokens[0]);
            const std::string value = tokens[3];
            if (value.find("wire_scale") != std::string::npos || value.front() != '{') continue;
            size_t times = value.find("*cap_scale");
            if (times == std::string::npos || value.back() != '}')
                throw Error("capacitor " + tokens[0] + " in " + current + " does not scale with cap_scale: " + value);
            cell.capacitance += spice_number(value.substr(1, times - 1));
        } else if (kind == 'x') {
            cell.instances.push_back(tokens.back());
        }
    }
    return cells;
}

// Every device and drawn capacitor below the top cell. Kit parasitic
// subcircuits carry no devices, so their instances add nothing.
inline Area estimate_area(const std::map<std::string, Cell>& cells, const std::string& top, double fin_um2,
                          double farad_per_um2) {
    Area area;
    std::set<std::string> open;
    auto add = [&](auto&& self, const std::string& name, int depth) -> void {
        auto found = cells.find(name);
        if (found == cells.end()) throw Error("no subcircuit " + name + " for the area estimate");
        if (depth > 20 || open.count(name)) throw Error("subcircuit " + name + " instantiates itself");
        open.insert(name);
        area.fin_pitches += found->second.fin_pitches;
        area.capacitance += found->second.capacitance;
        for (const std::string& child : found->second.instances) self(self, child, depth + 1);
        open.erase(name);
    };
    add(add, top, 0);
    area.devices_um2 = area.fin_pitches * fin_um2;
    area.capacitors_um2 = area.capacitance / farad_per_um2;
    return area;
}

}  // namespace kitspan::bench::blocks
