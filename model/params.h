#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace model {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct PumpRow {
    double vc;
    double up;
    double down;
};

struct PfdRow {
    double offset;
    double up_on;
    double down_on;
};

struct VcoRow {
    double temp;
    int code;
    double vc;
    double freq;
};

struct StartupRow {
    double time;
    double vc;
    double vint;
};

struct Params {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double ref_hz = 0;
    int divide = 0;

    double filter_r = 0;
    double filter_cs = 0;
    double filter_cp = 0;

    double vlo = 0;
    double vmid = 0;
    double vhi = 0;
    double wlo_set = 0;
    double wlo_clear = 0;
    double whi_set = 0;
    double whi_clear = 0;

    double delay_fb = 0;
    double delay_fbq = 0;
    double delay_q4 = 0;

    std::vector<PumpRow> pump;
    std::vector<PfdRow> pfd;
    std::vector<VcoRow> vco;
    std::vector<StartupRow> startup;
};

// A step response needs the ring only at the bands and temperature it runs at, so
// its vco table may hold any codes and temperatures, each over the whole window.
enum class Use { whole_loop, step_response };

// every key present, every table sorted and checked, or ParamError naming the fault
Params parse_params(std::istream& input, const std::string& source, Use use = Use::whole_loop);
Params read_params(const std::string& path, Use use = Use::whole_loop);

}
