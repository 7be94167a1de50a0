// ----------------------------------------------------------------------------
// junction_test.cpp    junction geometry on every design device
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::vector<std::string> junction_keys = {"asej", "adej", "psej", "pdej"};

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Device lines of a netlist, continuation lines joined and comments cut
std::vector<std::string> device_lines(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::vector<std::string> devices;
    std::string line;
    bool in_device = false;
    while (std::getline(in, line)) {
        line = line.substr(0, line.find('$'));
        std::istringstream words(line);
        std::string first;
        if (!(words >> first)) continue;
        if (first[0] == '*') continue;
        if (first[0] == '+') {
            if (in_device) devices.back() += " " + line.substr(line.find('+') + 1);
            continue;
        }
        in_device = std::tolower(static_cast<unsigned char>(first[0])) == 'n';
        if (in_device) devices.push_back(lower(line));
    }
    return devices;
}

// Names of the devices that lack one of the four junction parameters
std::vector<std::string> devices_without_junctions(const std::string& path) {
    std::vector<std::string> missing;
    for (const std::string& device : device_lines(path)) {
        for (const std::string& key : junction_keys) {
            const std::regex pattern("\\s" + key + "\\s*=\\s*\\S");
            if (!std::regex_search(device, pattern)) {
                std::istringstream words(device);
                std::string name;
                words >> name;
                missing.push_back(name + " (" + key + ")");
                break;
            }
        }
    }
    return missing;
}

std::vector<std::string> design_files() {
    std::vector<std::string> files;
    for (const auto& entry : std::filesystem::directory_iterator(KITSPAN_DESIGN_DIR))
        if (entry.path().extension() == ".sp") files.push_back(entry.path().string());
    std::sort(files.begin(), files.end());
    return files;
}

}  // namespace

// ----------------------------------------------------------------------------
// The design
// ----------------------------------------------------------------------------

TEST(JunctionGeometry, EveryDesignDeviceCarriesIt) {
    const std::vector<std::string> files = design_files();
    ASSERT_GE(files.size(), 7u);
    size_t devices = 0;
    for (const std::string& file : files) {
        devices += device_lines(file).size();
        const std::vector<std::string> missing = devices_without_junctions(file);
        std::string names;
        for (const std::string& name : missing) names += " " + name;
        EXPECT_TRUE(missing.empty()) << file << " has devices without junction geometry:" << names;
    }
    EXPECT_GT(devices, 400u);
}

// ----------------------------------------------------------------------------
// The check on known netlists
// ----------------------------------------------------------------------------

TEST(JunctionGeometry, FlagsADeviceWithout) {
    const std::vector<std::string> missing = devices_without_junctions(std::string(KITSPAN_CASES_DIR) + "/junction_missing.sp");
    ASSERT_EQ(missing.size(), 2u);
    EXPECT_EQ(missing[0], "nbare (asej)");
    EXPECT_EQ(missing[1], "nhalf (pdej)");
}

TEST(JunctionGeometry, ReadsContinuationLines) {
    const std::vector<std::string> devices = device_lines(std::string(KITSPAN_CASES_DIR) + "/junction_missing.sp");
    ASSERT_EQ(devices.size(), 4u);
    EXPECT_NE(devices[3].find("pdej"), std::string::npos);
}

TEST(JunctionGeometry, MissingFileFails) {
    EXPECT_THROW(device_lines(std::string(KITSPAN_CASES_DIR) + "/no_such_netlist.sp"), std::runtime_error);
}
