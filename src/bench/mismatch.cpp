// ----------------------------------------------------------------------------
// mismatch.cpp    threshold offsets on the devices of named cells
// ----------------------------------------------------------------------------
#include "mismatch.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

namespace kitspan::bench {

namespace {

constexpr double two_pi = 6.283185307179586476925;

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// FNV-1a, so a stream's name gives the same seed everywhere
std::uint64_t name_hash(const std::string& name) {
    std::uint64_t hash = 14695981039346656037ull;
    for (unsigned char c : lower(name)) {
        hash ^= c;
        hash *= 1099511628211ull;
    }
    return hash;
}

std::mt19937_64 seeded_engine(std::uint64_t seed, std::uint64_t stream) {
    std::seed_seq sequence{std::uint32_t(seed), std::uint32_t(seed >> 32), std::uint32_t(stream),
                           std::uint32_t(stream >> 32)};
    return std::mt19937_64(sequence);
}

std::string first_token(const std::string& line) {
    std::istringstream in(line);
    std::string token;
    in >> token;
    return token;
}

std::string second_token(const std::string& line) {
    std::istringstream in(line);
    std::string token;
    in >> token >> token;
    return in ? token : std::string();
}

bool is_continuation(const std::string& line) {
    return first_token(line).rfind('+', 0) == 0;
}

bool is_comment_or_blank(const std::string& line) {
    std::string token = first_token(line);
    return token.empty() || token[0] == '*';
}

bool is_device(const std::string& line) {
    std::string token = first_token(line);
    return !token.empty() && (token[0] == 'N' || token[0] == 'n');
}

// ngspice's inline comments, ' $ ' and ';'
std::string strip_inline_comment(const std::string& line) {
    size_t cut = line.find(';');
    for (size_t at = line.find('$'); at != std::string::npos; at = line.find('$', at + 1))
        if (at == 0 || std::isspace(static_cast<unsigned char>(line[at - 1]))) {
            cut = std::min(cut, at);
            break;
        }
    return cut == std::string::npos ? line : line.substr(0, cut);
}

// value of key=value on a device line, or empty
std::string instance_value(const std::string& text, const std::string& key) {
    const std::regex pattern("(^|\\s)" + key + "\\s*=\\s*(\\S+)", std::regex::icase);
    std::smatch found;
    if (!std::regex_search(text, found, pattern)) return {};
    return found[2];
}

double positive_number(const std::string& text, const std::string& what) {
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size() && std::isfinite(value) && value > 0) return value;
    } catch (const std::exception&) {
    }
    throw Failure(what + " is not a positive number: '" + text + "'");
}

std::string offset_text(double offset) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6e", offset);
    return text;
}

struct Block {
    size_t begin = 0;    // .subckt line
    size_t end = 0;      // .ends line
};

// One subcircuit written out with offsets on its devices, under name
void write_block(const std::vector<std::string>& lines, const Block& block, const std::string& name,
                 double vt_sigma, std::uint64_t seed, std::ostringstream& out,
                 std::vector<DeviceOffset>& offsets) {
    NormalDraws draws(seed, name);
    const std::string& header = lines[block.begin];
    std::string original = second_token(header);
    size_t at = header.find(original, header.find(first_token(header)) + first_token(header).size());
    out << header.substr(0, at) << name << header.substr(at + original.size()) << '\n';

    size_t devices = 0;
    for (size_t index = block.begin + 1; index < block.end; ++index) {
        const std::string& line = lines[index];
        if (lower(first_token(line)) == ".subckt")
            throw Failure("subcircuit " + original + " holds another subcircuit, which offsets do not reach");
        if (!is_device(line)) {
            out << line << '\n';
            continue;
        }

        // the device's continuation lines, with comments between them
        size_t last = index;
        for (size_t next = index + 1; next < block.end; ++next) {
            if (is_continuation(lines[next]))
                last = next;
            else if (!is_comment_or_blank(lines[next]))
                break;
        }
        std::string joined = strip_inline_comment(line);
        for (size_t next = index + 1; next <= last; ++next)
            if (is_continuation(lines[next])) {
                std::string piece = strip_inline_comment(lines[next]);
                joined += " " + piece.substr(piece.find('+') + 1);
            }

        DeviceOffset device;
        device.cell = name;
        device.device = first_token(line);
        std::string where = "device " + device.device + " of " + original;
        if (!instance_value(joined, "delvtrand").empty()) throw Failure(where + " already carries delvtrand");
        std::string fins = instance_value(joined, "nfin");
        if (fins.empty()) throw Failure(where + " has no nfin");
        device.nfin = positive_number(fins, "nfin of " + where);
        std::string multiplier = instance_value(joined, "m");
        if (!multiplier.empty()) device.nfin *= positive_number(multiplier, "m of " + where);
        std::string fingers = instance_value(joined, "nf");
        if (!fingers.empty()) device.nfin *= positive_number(fingers, "nf of " + where);
        // kept as written, so the record and the netlist agree
        device.offset = vt_sigma == 0 ? 0 : std::stod(offset_text(vt_sigma / std::sqrt(device.nfin) * draws.next()));

        for (size_t next = index; next <= last; ++next) out << lines[next] << '\n';
        out << "+ delvtrand=" << offset_text(device.offset) << '\n';
        offsets.push_back(device);
        ++devices;
        index = last;
    }
    if (devices == 0) throw Failure("subcircuit " + original + " has no device lines");

    const std::string& ends = lines[block.end];
    if (second_token(ends).empty())
        out << ends << '\n';
    else
        out << ".ends " << name << '\n';
}

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value) throw Failure(std::string("the environment has no ") + name);
    return value;
}

}  // namespace

// ----------------------------------------------------------------------------
// Normal draws
// ----------------------------------------------------------------------------

NormalDraws::NormalDraws(std::uint64_t seed) : engine_(seeded_engine(seed, 0)) {}

NormalDraws::NormalDraws(std::uint64_t seed, const std::string& stream)
    : engine_(seeded_engine(seed, name_hash(stream))) {}

double NormalDraws::next() {
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    // 53-bit uniforms, the first in (0, 1] for the logarithm
    double first = 1.0 - double(engine_() >> 11) * 0x1.0p-53;
    double second = double(engine_() >> 11) * 0x1.0p-53;
    double radius = std::sqrt(-2.0 * std::log(first));
    spare_ = radius * std::sin(two_pi * second);
    has_spare_ = true;
    return radius * std::cos(two_pi * second);
}

// ----------------------------------------------------------------------------
// Netlist with offsets
// ----------------------------------------------------------------------------

MismatchNetlist mismatch_netlist(const std::string& netlist, const std::vector<MismatchCell>& cells,
                                 double vt_sigma, std::uint64_t seed) {
    if (!std::isfinite(vt_sigma) || vt_sigma < 0) throw Failure("vt_sigma must be 0 or more");
    if (cells.empty()) throw Failure("no cells named for offsets");
    std::vector<std::string> lines = split_lines(netlist);

    // every subcircuit and its .ends
    std::map<std::string, Block> blocks;
    std::set<std::string> names;
    for (size_t index = 0; index < lines.size(); ++index) {
        if (lower(first_token(lines[index])) != ".subckt") continue;
        std::string name = lower(second_token(lines[index]));
        if (name.empty()) throw Failure("a .subckt line has no name: '" + lines[index] + "'");
        if (names.count(name)) throw Failure("subcircuit " + name + " is defined twice");
        names.insert(name);
        Block block{index, index};
        for (size_t next = index + 1; next < lines.size() && block.end == index; ++next)
            if (lower(first_token(lines[next])) == ".ends") block.end = next;
        if (block.end == index) throw Failure("subcircuit " + name + " has no .ends");
        blocks[name] = block;
    }

    // named cells and their copies
    std::map<size_t, const MismatchCell*> named;
    std::set<std::string> written;
    for (const auto& cell : cells) {
        auto found = blocks.find(lower(cell.cell));
        if (found == blocks.end()) throw Failure("the netlist has no subcircuit " + cell.cell);
        if (named.count(found->second.begin)) throw Failure("cell " + cell.cell + " is named twice");
        named[found->second.begin] = &cell;
        for (const auto& copy : cell.copies) {
            std::string name = lower(cell.cell + "_" + copy);
            if (copy.empty()) throw Failure("cell " + cell.cell + " has a copy with no name");
            if (names.count(name) || written.count(name))
                throw Failure("copy " + name + " clashes with another subcircuit");
            written.insert(name);
        }
    }

    MismatchNetlist result;
    std::ostringstream out;
    for (size_t index = 0; index < lines.size(); ++index) {
        auto cell = named.find(index);
        if (cell == named.end()) {
            out << lines[index] << '\n';
            continue;
        }
        const Block& block = blocks.at(lower(cell->second->cell));
        std::string original = second_token(lines[block.begin]);
        if (cell->second->copies.empty()) {
            write_block(lines, block, original, vt_sigma, seed, out, result.offsets);
        } else {
            for (size_t line = block.begin; line <= block.end; ++line) out << lines[line] << '\n';
            for (const auto& copy : cell->second->copies) {
                out << '\n';
                write_block(lines, block, original + "_" + copy, vt_sigma, seed, out, result.offsets);
            }
        }
        index = block.end;
    }
    result.text = out.str();
    return result;
}

// ----------------------------------------------------------------------------
// Corner and run folders
// ----------------------------------------------------------------------------

double corner_vt_sigma() {
    std::string text = environment("SIGNOFF_VT_SIGMA");
    double sigma = positive_number(text, "SIGNOFF_VT_SIGMA");
    if (sigma > 0.2) throw Failure("SIGNOFF_VT_SIGMA is " + text + " V, not a threshold offset in volts");
    return sigma;
}

int corner_mismatch_samples() {
    std::string text = environment("SIGNOFF_MISMATCH_SAMPLES");
    double samples = positive_number(text, "SIGNOFF_MISMATCH_SAMPLES");
    if (samples != std::floor(samples) || samples > 10000)
        throw Failure("SIGNOFF_MISMATCH_SAMPLES is not a count: '" + text + "'");
    return int(samples);
}

fs::path run_folder(const std::string& name) {
    if (name.empty() || name.find('/') != std::string::npos) throw Failure("bad run name '" + name + "'");
    return fs::path(environment("SIGNOFF_DIR")) / name;
}

Session mismatch_session(const Session& session, const std::string& name, const MismatchNetlist& netlist) {
    fs::path folder = run_folder(name);
    fs::create_directories(folder);
    {
        std::ofstream out(folder / "cells.spice");
        out << netlist.text;
        if (!out) throw Failure("cannot write " + (folder / "cells.spice").string());
    }
    {
        std::ofstream out(folder / "offsets.csv");
        out << "cell,device,nfin,offset_v\n";
        for (const auto& device : netlist.offsets)
            out << device.cell << ',' << device.device << ',' << device.nfin << ',' << offset_text(device.offset)
                << '\n';
        if (!out) throw Failure("cannot write " + (folder / "offsets.csv").string());
    }
    return session.with_netlist(folder / "cells.spice");
}

Session mismatch_session(const Session& session, const std::string& name, const std::vector<MismatchCell>& cells,
                         double vt_sigma, std::uint64_t seed) {
    return mismatch_session(session, name, mismatch_netlist(read_text(session.netlist()), cells, vt_sigma, seed));
}

}  // namespace kitspan::bench
