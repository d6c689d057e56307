#include "linear.hpp"

#include <cmath>
#include <stdexcept>

namespace urbel {

namespace {

const double kPi = 3.14159265358979323846;

// log-log interpolation of a positive table; no extrapolation
double loglog(const std::vector<double>& x, const std::vector<double>& y, double v) {
    if (v < x.front() * (1 - 1e-12) || v > x.back() * (1 + 1e-12))
        throw std::invalid_argument("noise table does not cover the offset " + std::to_string(v));
    size_t k = 0;
    while (k + 2 < x.size() && x[k + 1] < v) ++k;
    if (y[k] <= 0 || y[k + 1] <= 0) {
        double u = (v - x[k]) / (x[k + 1] - x[k]);
        return y[k] + u * (y[k + 1] - y[k]);
    }
    double u = std::log(v / x[k]) / std::log(x[k + 1] / x[k]);
    return std::exp(std::log(y[k]) + u * (std::log(y[k + 1]) - std::log(y[k])));
}

double lin_db(const std::vector<double>& x, const std::vector<double>& db, double v) {
    if (v < x.front() * (1 - 1e-12) || v > x.back() * (1 + 1e-12))
        throw std::invalid_argument("noise table does not cover the offset " + std::to_string(v));
    size_t k = 0;
    while (k + 2 < x.size() && x[k + 1] < v) ++k;
    double u = std::log(v / x[k]) / std::log(x[k + 1] / x[k]);
    return db[k] + u * (db[k + 1] - db[k]);
}

}  // namespace

std::complex<double> LinearLoop::z(double f) const {
    std::complex<double> s(0, 2 * kPi * f);
    return (1.0 + s * r1 * c1) / (s * (c1 + c2) * (1.0 + s * r1 * c1 * c2 / (c1 + c2)));
}

std::complex<double> LinearLoop::ring(double f) const {
    std::complex<double> s(0, 2 * kPi * f);
    return 2 * kPi * kvco / s / (1.0 + s / (2 * kPi * ring_pole_hz));
}

std::complex<double> LinearLoop::open_loop(double f) const {
    std::complex<double> s(0, 2 * kPi * f);
    return icp * z(f) * ring(f) / (2 * kPi * n) * std::exp(-s * 0.5 / fref);
}

double LinearLoop::unity_gain_hz() const {
    if (!(icp > 0 && kvco > 0 && n > 0)) throw std::invalid_argument("loop gain is not positive");
    double lo = 1e3, hi = 1e9;
    if (std::abs(open_loop(lo)) < 1 || std::abs(open_loop(hi)) > 1)
        throw std::domain_error("no unity-gain crossing between 1 kHz and 1 GHz");
    for (int i = 0; i < 200; ++i) {
        double mid = std::sqrt(lo * hi);
        if (std::abs(open_loop(mid)) > 1) lo = mid; else hi = mid;
    }
    return std::sqrt(lo * hi);
}

double LinearLoop::phase_margin_deg() const {
    double fc = unity_gain_hz();
    return 180.0 + std::arg(open_loop(fc)) * 180.0 / kPi;
}

NoiseBudget noise_budget(const Params& p, const LinearLoop& loop, double carrier, bool fractional,
                         double f_lo, double f_hi, int points) {
    if (!p.has_noise) throw std::invalid_argument("the parameter file has no noise keys");
    NoiseBudget nb;
    for (int i = 0; i < points; ++i)
        nb.f.push_back(f_lo * std::pow(f_hi / f_lo, double(i) / (points - 1)));

    double ring_scale_db = 20 * std::log10(carrier / p.noise_op[2]);
    for (double f : nb.f) {
        std::complex<double> g = loop.open_loop(f);
        std::complex<double> s(0, 2 * kPi * f);
        std::complex<double> high_pass = 1.0 / (1.0 + g);
        std::complex<double> vco = loop.ring(f);

        for (const auto& src : p.noise_ring) {
            double l = lin_db(p.noise_f, src.second, f) + ring_scale_db;
            nb.l_dbc["ring_" + src.first].push_back(l + 20 * std::log10(std::abs(high_pass)));
        }

        double s_icp = loglog(p.noise_f, p.noise_cp, f);
        double cp_gain = std::abs(loop.z(f) * vco * high_pass);
        nb.l_dbc["cp"].push_back(10 * std::log10(0.5 * s_icp * cp_gain * cp_gain));

        std::complex<double> zc1 = 1.0 / (s * loop.c1), zc2 = 1.0 / (s * loop.c2);
        double r1_gain = std::abs(zc2 / (loop.r1 + zc1 + zc2) * vco * high_pass);
        nb.l_dbc["r1"].push_back(10 * std::log10(0.5 * p.noise_r1 * r1_gain * r1_gain));

        if (fractional) {
            // MASH 1-1-1: the accumulated ratio error is (1 - z^-1)^2 e, e of variance 1/12
            double shaping = std::pow(2 * std::sin(kPi * f / loop.fref), 4);
            double s_theta = 4 * kPi * kPi * shaping / (6 * loop.fref) * std::norm(g * high_pass);
            nb.l_dbc["mash"].push_back(10 * std::log10(0.5 * s_theta));
        }
    }
    return nb;
}

}  // namespace urbel
