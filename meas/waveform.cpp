#include "waveform.h"

#include <charconv>
#include <cmath>
#include <sstream>

namespace meas {

namespace {

std::string where(const std::string& source, int line_number)
{
    return source + ":" + std::to_string(line_number) + ": ";
}

}

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool parse_number(const std::string& text, double& value)
{
    const char* first = text.data();
    const char* last = text.data() + text.size();
    if (first != last && *first == '+')
        ++first;
    auto result = std::from_chars(first, last, value);
    return result.ec == std::errc() && result.ptr == last && std::isfinite(value);
}

const std::vector<double>& Waveform::signal(const std::string& name_or_column) const
{
    bool is_column = !name_or_column.empty()
        && name_or_column.find_first_not_of("0123456789") == std::string::npos;
    if (is_column) {
        unsigned long column = name_or_column.size() > 9 ? 0 : std::stoul(name_or_column);
        if (column < 1 || column > columns.size())
            throw WaveformError("column " + name_or_column + " is out of range 1.."
                                + std::to_string(columns.size()));
        return columns[column - 1];
    }

    const std::vector<double>* found = nullptr;
    for (size_t i = 0; i < names.size(); ++i) {
        if (names[i] != name_or_column)
            continue;
        if (found)
            throw WaveformError("signal '" + name_or_column + "' appears twice in the header");
        found = &columns[i];
    }
    if (!found)
        throw WaveformError("signal '" + name_or_column + "' is not in the header");
    return *found;
}

Waveform parse_waveform(std::istream& input, const std::string& source)
{
    Waveform waveform;
    std::string line;
    int line_number = 0;

    // header line
    while (waveform.names.empty() && std::getline(input, line)) {
        ++line_number;
        waveform.names = split_words(line);
    }
    if (waveform.names.empty())
        throw WaveformError(source + ": empty file, expected a header line starting with 'time'");
    if (waveform.names.front() != "time")
        throw WaveformError(where(source, line_number)
                            + "header must start with 'time' (write with wr_vecnames and wr_singlescale), found '"
                            + waveform.names.front() + "'");
    if (waveform.names.size() < 2)
        throw WaveformError(where(source, line_number) + "header names no signal after 'time'");
    waveform.columns.resize(waveform.names.size());

    // data rows
    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> words = split_words(line);
        if (words.empty())
            continue;
        if (words.size() != waveform.names.size())
            throw WaveformError(where(source, line_number) + "row has " + std::to_string(words.size())
                                + " columns, header has " + std::to_string(waveform.names.size()));

        for (size_t i = 0; i < words.size(); ++i) {
            double value;
            if (!parse_number(words[i], value))
                throw WaveformError(where(source, line_number) + "'" + words[i]
                                    + "' is not a finite number");
            waveform.columns[i].push_back(value);
        }

        const std::vector<double>& time = waveform.time();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw WaveformError(where(source, line_number) + "time " + words.front()
                                + " is not after the time on the row before");
    }
    if (waveform.time().empty())
        throw WaveformError(source + ": no data rows after the header");

    return waveform;
}

Waveform read_waveform(const std::string& path)
{
    return read_file(path, parse_waveform);
}

}
