#pragma once

#include <complex>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "params.hpp"

namespace urbel {

// Linear phase-domain loop at one operating point, with the T_ref/2 sampling delay and the
// ring's control-path pole.
struct LinearLoop {
    double icp = 20e-6;   // A, mean of up and down at the operating point
    double kvco = 0;      // Hz/V
    double n = 12;        // divider ratio
    double fref = 50e6;
    double r1 = 0, c1 = 0, c2 = 0;
    double ring_pole_hz = std::numeric_limits<double>::infinity();

    std::complex<double> z(double f) const;          // filter impedance
    std::complex<double> ring(double f) const;       // ring phase per volt of vctrl, rad/V
    std::complex<double> open_loop(double f) const;  // G
    double unity_gain_hz() const;
    double phase_margin_deg() const;
};

// Output phase noise L(f) in dBc/Hz by source at a carrier, on a log grid of offsets.
struct NoiseBudget {
    std::vector<double> f;
    std::map<std::string, std::vector<double>> l_dbc;  // keys: ring_<source>, cp, r1, mash
};

NoiseBudget noise_budget(const Params& p, const LinearLoop& loop, double carrier, bool fractional,
                         double f_lo = 1e4, double f_hi = 25e6, int points = 600);

}  // namespace urbel
