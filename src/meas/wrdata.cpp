// ----------------------------------------------------------------------------
// wrdata.cpp    reader for ngspice wrdata tables
// ----------------------------------------------------------------------------
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <string_view>

#include "meas.h"
#include "trace.h"

namespace kitspan::meas {

namespace {

bool same_name(const std::string& a, const std::string& b)
{
    if (a.size() != b.size())
        return false;
    for (std::size_t k = 0; k < a.size(); ++k)
        if (std::tolower(static_cast<unsigned char>(a[k])) != std::tolower(static_cast<unsigned char>(b[k])))
            return false;
    return true;
}

std::vector<std::string_view> split(std::string_view line)
{
    std::vector<std::string_view> tokens;
    std::size_t                   start = 0;
    while (true) {
        start = line.find_first_not_of(" \t\r", start);
        if (start == std::string_view::npos)
            break;
        std::size_t stop = line.find_first_of(" \t\r", start);
        if (stop == std::string_view::npos)
            stop = line.size();
        tokens.push_back(line.substr(start, stop - start));
        start = stop;
    }
    return tokens;
}

// from_chars is used because strtod follows the locale. It reports underflow
// and overflow as out of range, so strtod settles those on a local copy.
bool parse_number(std::string_view token, double& value)
{
    if (!token.empty() && token.front() == '+')
        token.remove_prefix(1);
    if (token.empty())
        return false;

    const char* const end    = token.data() + token.size();
    const auto        result = std::from_chars(token.data(), end, value);
    if (result.ptr != end)
        return false;
    if (result.ec == std::errc::result_out_of_range) {
        const std::string copy(token);
        value = std::strtod(copy.c_str(), nullptr);
        return true;
    }
    return result.ec == std::errc();
}

}  // namespace

// ----------------------------------------------------------------------------
// Table lookup
// ----------------------------------------------------------------------------

const std::vector<double>& Table::column(const std::string& name) const
{
    for (std::size_t k = 0; k < names.size(); ++k)
        if (same_name(names[k], name))
            return columns.at(k);

    std::string known;
    for (const auto& each : names)
        known += (known.empty() ? "" : " ") + each;
    throw Error("no vector " + name + " in table (has: " + known + ")");
}

bool Table::has(const std::string& name) const
{
    for (const auto& each : names)
        if (same_name(each, name))
            return true;
    return false;
}

std::size_t Table::rows() const
{
    return columns.empty() ? 0 : columns.front().size();
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

Table read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open wrdata file");

    Table       table;
    std::string line;
    std::size_t line_number = 0;
    bool        header_seen = false;

    while (std::getline(file, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty())
            continue;
        const std::string where = path + " line " + std::to_string(line_number) + ": ";

        // header
        if (!header_seen) {
            double value = 0.0;
            if (parse_number(tokens.front(), value))
                throw Error(where + "no header of vector names (set wr_vecnames before wrdata)");
            for (const auto token : tokens)
                table.names.emplace_back(token);
            table.columns.resize(table.names.size());
            header_seen = true;
            continue;
        }

        // data row
        if (file.eof())
            throw Error(where + "last row has no line end, so the file may be cut short");
        if (tokens.size() != table.names.size())
            throw Error(where + "row holds " + std::to_string(tokens.size()) + " values, expected " +
                        std::to_string(table.names.size()));

        for (std::size_t k = 0; k < tokens.size(); ++k) {
            double value = 0.0;
            if (!parse_number(tokens[k], value))
                throw Error(where + "'" + std::string(tokens[k]) + "' in " + table.names[k] + " is not a number");
            if (std::isnan(value))
                throw Error(where + table.names[k] + " is NaN");
            if (std::isinf(value))
                throw Error(where + table.names[k] + " is infinite");
            table.columns[k].push_back(value);
        }

        // The event-driven part of ngspice repeats a time point as its gates
        // settle, so a repeated time keeps its last row. Time going back is garbled.
        const auto& scale = table.columns.front();
        const std::size_t last = scale.size() - 1;
        if (last > 0 && scale[last] == scale[last - 1]) {
            for (auto& column : table.columns)
                column.erase(column.end() - 2);
        } else if (last > 0 && !(scale[last] > scale[last - 1])) {
            throw Error(where + table.names.front() + " does not increase (" +
                        detail::number(scale[last - 1]) + " then " + detail::number(scale[last]) + ")");
        }
    }

    if (file.bad())
        throw Error(path + ": read error");
    if (!header_seen)
        throw Error(path + ": wrdata file is empty");
    if (table.rows() == 0)
        throw Error(path + ": no data rows after the header");
    return table;
}

}  // namespace kitspan::meas
