#pragma once

#include <fstream>
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct WaveformError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// columns[0] is time, in the order of the header line
struct Waveform {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& signal(const std::string& name_or_column) const;
};

Waveform parse_waveform(std::istream& input, const std::string& source);
Waveform read_waveform(const std::string& path);

// a whole token as a finite number, or false
bool parse_number(const std::string& text, double& value);

std::vector<std::string> split_words(const std::string& line);

// parse(stream, path) on the file at path
template <typename Parse>
auto read_file(const std::string& path, Parse parse)
{
    std::ifstream file(path);
    if (!file)
        throw WaveformError(path + ": cannot open");
    auto result = parse(file, path);
    if (file.bad())
        throw WaveformError(path + ": read error");
    return result;
}

}
