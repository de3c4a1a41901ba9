#include "params.h"

#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace model {

namespace {

struct Line {
    std::string where;
    std::vector<std::string> words;
};

double number(const Line& line, size_t index)
{
    double value;
    if (!meas::parse_number(line.words[index], value))
        throw ParamError(line.where + "'" + line.words[index] + "' is not a number");
    return value;
}

int integer(const Line& line, size_t index)
{
    double value = number(line, index);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw ParamError(line.where + "'" + line.words[index] + "' is not an integer");
    return static_cast<int>(value);
}

void expect_fields(const Line& line, size_t count)
{
    if (line.words.size() != count)
        throw ParamError(line.where + "'" + line.words[0] + "' takes " + std::to_string(count - 1)
                         + " fields, found " + std::to_string(line.words.size() - 1));
}

void require(bool condition, const std::string& source, const std::string& message)
{
    if (!condition)
        throw ParamError(source + ": " + message);
}

template <typename Row, typename Key>
void sort_unique(std::vector<Row>& rows, Key key, const std::string& source, const std::string& table)
{
    std::sort(rows.begin(), rows.end(), [&](const Row& a, const Row& b) { return key(a) < key(b); });
    for (size_t i = 1; i < rows.size(); ++i)
        require(key(rows[i]) > key(rows[i - 1]), source, table + " table repeats the value "
                + std::to_string(key(rows[i])));
}

void check_pump(std::vector<PumpRow>& rows, const Params& params, const std::string& source)
{
    require(rows.size() >= 7, source, "pump table needs at least 7 rows, found " + std::to_string(rows.size()));
    sort_unique(rows, [](const PumpRow& row) { return row.vc; }, source, "pump");
    const double rail = 0.005;
    require(rows.front().vc <= rail && rows.back().vc >= params.vdd - rail, source,
            "pump table must reach from 0 V to vdd");

    // each output device runs out of voltage at its rail, so only the window needs current
    for (const PumpRow& row : rows) {
        require(std::isfinite(row.up) && std::isfinite(row.down), source, "pump currents must be finite");
        if (row.vc >= params.vlo && row.vc <= params.vhi)
            require(row.up > 0 && row.down > 0, source, "pump currents must be positive over the window");
    }
}

void check_pfd(std::vector<PfdRow>& rows, const Params& params, const std::string& source)
{
    require(rows.size() >= 24, source, "pfd table needs at least 24 rows, found " + std::to_string(rows.size()));
    sort_unique(rows, [](const PfdRow& row) { return row.offset; }, source, "pfd");
    double period = 1 / params.ref_hz;
    require(rows.front().offset <= -0.95 * period && rows.back().offset >= 0.95 * period, source,
            "pfd table must span one reference period either side of zero offset");
    for (const PfdRow& row : rows)
        require(row.up_on >= 0 && row.down_on >= 0, source, "pfd on-times must not be negative");
}

void check_vco(std::vector<VcoRow>& rows, const Params& params, const std::string& source, Use use)
{
    require(!rows.empty(), source, "vco table is empty");
    std::sort(rows.begin(), rows.end(), [](const VcoRow& a, const VcoRow& b) {
        if (a.temp != b.temp)
            return a.temp < b.temp;
        if (a.code != b.code)
            return a.code < b.code;
        return a.vc < b.vc;
    });

    std::map<double, std::set<int>> codes;
    std::map<std::pair<double, int>, std::vector<double>> levels;
    for (const VcoRow& row : rows) {
        require(row.code >= 0 && row.code <= 63, source, "vco code " + std::to_string(row.code) + " lies outside 0..63");
        require(row.freq > 0, source, "vco frequencies must be positive");
        codes[row.temp].insert(row.code);
        levels[{row.temp, row.code}].push_back(row.vc);
    }

    const double tolerance = 0.005;
    for (const auto& [temp, set] : codes)
        require(set == codes.begin()->second, source, "vco table at " + std::to_string(static_cast<int>(temp))
                + " C holds other codes than at " + std::to_string(static_cast<int>(codes.begin()->first)) + " C");
    for (const auto& [key, vc] : levels) {
        std::string which = "vco table at " + std::to_string(static_cast<int>(key.first)) + " C, code "
            + std::to_string(key.second);
        require(vc.size() >= 7, source, which + " needs at least 7 VC levels, found " + std::to_string(vc.size()));
        require(std::adjacent_find(vc.begin(), vc.end()) == vc.end(), source, which + " repeats a VC level");
        require(vc.front() <= params.vlo + tolerance && vc.back() >= params.vhi - tolerance, source,
                which + " must reach from vlo to vhi");
        // VC runs from rail to rail when REF stops, so the whole loop needs the ring there
        if (use == Use::whole_loop)
            require(vc.front() <= tolerance && vc.back() >= params.vdd - tolerance, source,
                    which + " must reach from 0 V to vdd");
    }

    if (use == Use::step_response)
        require(codes.begin()->second.size() >= 2, source, "vco table needs at least two codes for a step response");

    // the whole loop sweeps every band over the temperature range
    if (use == Use::whole_loop) {
        const std::set<int>& found = codes.begin()->second;
        require(found.count(0) && found.count(63), source, "vco table needs codes 0 and 63 for the whole loop");
        require(codes.begin()->first <= -40 && codes.rbegin()->first >= 125, source,
                "vco table needs -40 C and 125 C for the whole loop");
    }
}

void check_startup(std::vector<StartupRow>& rows, const std::string& source)
{
    require(rows.size() >= 20, source, "startup table needs at least 20 rows, found " + std::to_string(rows.size()));
    sort_unique(rows, [](const StartupRow& row) { return row.time; }, source, "startup");
    require(rows.front().time >= 0 && rows.front().time <= 1e-9, source, "startup table must begin at time 0");
    require(rows.back().time >= 2.99e-6, source, "startup table must reach 3 us");
}

}

Params parse_params(std::istream& input, const std::string& source, Use use)
{
    Params params;
    std::map<std::string, double*> scalars = {
        {"vdd", &params.vdd},           {"temp", &params.temp},
        {"ref_hz", &params.ref_hz},     {"filter_r", &params.filter_r},
        {"filter_cs", &params.filter_cs}, {"filter_cp", &params.filter_cp},
        {"vlo", &params.vlo},           {"vmid", &params.vmid},
        {"vhi", &params.vhi},           {"wlo_set", &params.wlo_set},
        {"wlo_clear", &params.wlo_clear}, {"whi_set", &params.whi_set},
        {"whi_clear", &params.whi_clear},
    };
    std::map<std::string, double*> delays = {
        {"fb", &params.delay_fb}, {"fbq", &params.delay_fbq}, {"q4", &params.delay_q4}};
    std::set<std::string> seen;

    std::string text;
    int line_number = 0;
    while (std::getline(input, text)) {
        ++line_number;
        text = text.substr(0, text.find('#'));
        Line line{source + ":" + std::to_string(line_number) + ": ", {}};
        std::istringstream stream(text);
        for (std::string word; stream >> word;)
            line.words.push_back(word);
        if (line.words.empty())
            continue;

        const std::string& key = line.words[0];
        if (key.rfind("x_", 0) == 0)
            continue;

        bool is_table = key == "pump" || key == "pfd" || key == "vco" || key == "startup";
        std::string seen_key = key == "div_delay" && line.words.size() > 1 ? key + " " + line.words[1] : key;
        if (!is_table && !seen.insert(seen_key).second)
            throw ParamError(line.where + "'" + seen_key + "' is given twice");

        if (key == "corner") {
            expect_fields(line, 2);
            params.corner = line.words[1];
        } else if (key == "divide") {
            expect_fields(line, 2);
            params.divide = integer(line, 1);
        } else if (scalars.count(key)) {
            expect_fields(line, 2);
            *scalars[key] = number(line, 1);
        } else if (key == "div_delay") {
            expect_fields(line, 3);
            if (!delays.count(line.words[1]))
                throw ParamError(line.where + "unknown divider output '" + line.words[1] + "'");
            *delays[line.words[1]] = number(line, 2);
        } else if (key == "pump") {
            expect_fields(line, 4);
            params.pump.push_back({number(line, 1), number(line, 2), number(line, 3)});
        } else if (key == "pfd") {
            expect_fields(line, 4);
            params.pfd.push_back({number(line, 1), number(line, 2), number(line, 3)});
        } else if (key == "vco") {
            expect_fields(line, 5);
            params.vco.push_back({number(line, 1), integer(line, 2), number(line, 3), number(line, 4)});
        } else if (key == "startup") {
            expect_fields(line, 4);
            params.startup.push_back({number(line, 1), number(line, 2), number(line, 3)});
        } else {
            throw ParamError(line.where + "unknown key '" + key + "'");
        }
    }

    // keys
    std::vector<std::string> required = {"corner", "divide", "div_delay fb", "div_delay fbq", "div_delay q4"};
    for (const auto& entry : scalars)
        required.push_back(entry.first);
    for (const std::string& key : required)
        require(seen.count(key) > 0, source, "missing key '" + key + "'");

    // values
    require(params.vdd > 0 && params.ref_hz > 0 && params.divide > 0, source,
            "vdd, ref_hz and divide must be positive");
    require(params.filter_r > 0 && params.filter_cs > 0 && params.filter_cp > 0, source,
            "filter values must be positive");
    require(params.vlo < params.vmid && params.vmid < params.vhi, source, "window levels must rise vlo < vmid < vhi");
    require(params.wlo_set < params.wlo_clear, source, "wlo_set must lie below wlo_clear");
    require(params.whi_clear < params.whi_set, source, "whi_clear must lie below whi_set");
    require(params.delay_fb >= 0 && params.delay_fbq >= 0 && params.delay_q4 >= 0, source,
            "divider delays must not be negative");

    // tables
    check_pump(params.pump, params, source);
    check_pfd(params.pfd, params, source);
    check_vco(params.vco, params, source, use);
    check_startup(params.startup, source);
    return params;
}

Params read_params(const std::string& path, Use use)
{
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the parameter file");
    return parse_params(file, path, use);
}

}
