#pragma once

#include <array>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace urbel {

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr int kBands = 8;
constexpr int kTrims = 16;

struct Params {
    std::string corner;
    double vdd = 0, temp = 0, fref = 0;

    // RING
    std::vector<double> ring_vctrl;
    std::array<std::vector<double>, kBands> ring_f;  // empty for a band with no table
    double ring_pole_hz = 0;                         // control-path pole, vctrl to frequency
    bool has_ring_tc = false;
    double ring_tc = 0;  // relative f change per kelvin at fixed vctrl (optional key ring.tc)

    // PUMP
    std::array<double, kTrims> cp_iup{}, cp_idn{};
    std::vector<double> cp_vgrid, cp_iup_v, cp_idn_v;
    double cp_leak = 0;
    std::array<double, 3> cp_hold_v{};
    double cp_clamp_v = 0;

    // FILTER, PFD, DIVIDER, OUTPUT
    double lf_r1 = 0, lf_c1 = 0, lf_c2 = 0;
    double pfd_reset_s = 0, pfd_delay_s = 0;
    double mmd_delay_s = 0;
    int mmd_p = 0;
    bool has_out = false;  // optional: only a run with OUT edges needs it
    double out_delay_s = 0;

    // NOISE (optional as a group)
    bool has_noise = false;
    std::vector<double> noise_f;
    std::array<double, 3> noise_op{};
    std::map<std::string, std::vector<double>> noise_ring;
    std::vector<double> noise_cp;
    double noise_r1 = 0;
};

// Reads one or more parameter files as one set. A key given twice in one file, or with two
// different values in two files, is an error.
Params read_params(const std::vector<std::string>& paths);

// Parses the text of one file into key -> words; exposed for the tests.
std::map<std::string, std::vector<std::string>> parse_param_text(const std::string& text,
                                                                 const std::string& source);

Params params_from_keys(const std::map<std::string, std::vector<std::string>>& keys);

}  // namespace urbel
