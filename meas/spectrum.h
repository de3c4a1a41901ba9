#pragma once

#include <istream>
#include <string>
#include <vector>

namespace meas {

struct Tone {
    double amplitude;
    int cycles;
};

// peak amplitude of the component at frequency over the whole cycles from start on, with the
// record taken as linear between samples
Tone tone(const std::vector<double>& time, const std::vector<double>& values, double frequency,
          double start, double stop);

// reference sidebands of an oscillator whose control carries a ripple of that amplitude
double spur_dbc(double ripple_amplitude, double reference_hz, double kvco_hz_per_volt);

struct PhaseNoise {
    std::vector<double> offset_hz;
    std::vector<double> dbc_per_hz;
};

PhaseNoise parse_phase_noise(std::istream& input, const std::string& source);
PhaseNoise read_phase_noise(const std::string& path);

// integral of 10^(L/10) from low to high, L straight between points on a log frequency axis
double integrated_phase_noise(const PhaseNoise& record, double low_hz, double high_hz);

// seconds rms, from the sidebands on both sides of the carrier
double rms_jitter(const PhaseNoise& record, double low_hz, double high_hz, double carrier_hz);

}
