#include "../measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <functional>
#include <limits>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace m = urbel::measure;
using Edges = std::vector<double>;

namespace {

const double pi = 3.14159265358979323846;
const double nan_value = std::numeric_limits<double>::quiet_NaN();
const double inf_value = std::numeric_limits<double>::infinity();

int passed = 0, failed = 0;

void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

void near(double got, double want, double tol, const std::string& what)
{
    const bool ok = std::fabs(got - want) <= tol;
    if (!ok)
        std::printf("     %s: got %.9g, want %.9g +- %.3g\n", what.c_str(), got, want, tol);
    check(ok, what);
}

template <class E>
void throws(const std::function<void()>& f, const std::string& what)
{
    try {
        f();
    } catch (const E&) {
        check(true, what);
        return;
    } catch (...) {
    }
    check(false, what + " (no exception of the expected kind)");
}

// EDGE TRAINS

// Rising edges of a carrier whose frequency follows a triangle between fc (1 - depth / 2) and
// fc (1 + depth / 2), starting at its minimum (sign +1) or maximum (sign -1) at t = 0. The
// phase in cycles is fc t + sign fc depth / 2 psi(t), psi the integral of the triangle
// (-1 .. 1), and each edge solves phase = k by Newton steps.
Edges triangle(double fc, double depth, double fmod, double duration, double sign = 1)
{
    const double period = 1 / fmod;
    auto shape = [&](double t, double& tri, double& psi) {
        const double u = t - period * std::floor(t / period);
        if (u < period / 2) {
            tri = -1 + 4 * u / period;
            psi = -u + 2 * u * u / period;
        } else {
            tri = 3 - 4 * u / period;
            psi = 3 * (u - period / 2) - 2 * (u * u - period * period / 4) / period;
        }
    };
    const double deviation = sign * fc * depth / 2;
    Edges e;
    double t = 0;
    for (long k = 0; t <= duration; ++k) {
        for (int i = 0; i < 4; ++i) {
            double tri, psi;
            shape(t, tri, psi);
            t -= (fc * t + deviation * psi - double(k)) / (fc + deviation * tri);
        }
        e.push_back(t);
        t += 1 / fc;
    }
    return e;
}

// Up-spread from fc to fc (1 + depth), starting at fc.
Edges up_triangle(double fc, double depth, double fmod, double duration, double sign = 1)
{
    return triangle(fc * (1 + sign * depth / 2), depth / (1 + sign * depth / 2), fmod, duration,
                    sign);
}

Edges carrier(double f, double duration, double t0 = 0)
{
    Edges e;
    for (long k = 0; k / f <= duration; ++k)
        e.push_back(t0 + k / f);
    return e;
}

// Power of each line fc + n fmod of the triangle of `triangle`, as the Fourier series of
// exp(j 2 pi deviation psi) over one period (points samples), for n in [-lines, lines].
std::vector<double> triangle_lines(double fc, double depth, double fmod, long lines)
{
    const std::size_t points = 1 << 15;
    const double period = 1 / fmod, deviation = fc * depth / 2;
    std::vector<std::complex<double>> z(points);
    for (std::size_t i = 0; i < points; ++i) {
        const double u = period * double(i) / points;
        const double psi = u < period / 2
                               ? -u + 2 * u * u / period
                               : 3 * (u - period / 2) - 2 * (u * u - period * period / 4) / period;
        z[i] = std::polar(1.0, 2 * pi * deviation * psi);
    }
    std::vector<double> power;
    for (long n = -lines; n <= lines; ++n) {
        std::complex<double> c = 0;
        for (std::size_t i = 0; i < points; ++i)
            c += z[i] * std::polar(1.0, -2 * pi * double(n) * double(i) / points);
        power.push_back(std::norm(c / double(points)));
    }
    return power;
}

double db(double x) { return 10 * std::log10(x); }

// TIE AND MTIE

void test_mtie_triangle()
{
    // centre spread 7 % at 50 kHz around 600 MHz over two periods: A / (8 F) = 175 ns
    const double fc = 600e6, depth = 0.07, fmod = 50e3;
    const Edges e = triangle(fc, depth, fmod, 40e-6);
    const auto t = m::tie(e, e.front(), fc);
    const double want = depth / (8 * fmod);
    near(m::mtie(t, t.size()), want, 0.01 * want, "mtie of a centre-spread triangle");
    near(m::tie_pp(t), want, 0.01 * want, "tie_pp equals mtie over the record");

    // a factor of 2 in the carrier is far outside the tolerance
    const auto t2 = m::tie(e, e.front(), 2 * fc);
    check(std::fabs(m::tie_pp(t2) - want) > 0.01 * want, "mtie: carrier doubled is seen");

    // the edge a quarter period in: +A / (16 F) late, or early with the spread's sign flipped
    const Edges f = triangle(fc, depth, fmod, 40e-6, -1);
    const auto tf = m::tie(f, f.front(), fc);
    const std::size_t q = std::size_t(fc / (4 * fmod));
    near(t[q], want / 2, 0.01 * want, "tie sign, low frequency first: late");
    near(tf[q], -want / 2, 0.01 * want, "tie sign, high frequency first: early");
    check(std::fabs(tf[q] - want / 2) > 0.01 * want, "tie: spread sign flip is seen");

    // windows of a quarter period's worth of edges: the worst is centred on the frequency
    // minimum, where the edges are sparsest; h either side holds half of them,
    // fc ((1 - A / 2) h + A F h^2) = edges / 2, and the TIE swings A (h - 2 F h^2)
    const std::size_t quarter = std::size_t(fc / (4 * fmod));
    const double a = depth * fmod, b = 1 - depth / 2, c = -double(quarter - 1) / 2 / fc;
    const double h = (-b + std::sqrt(b * b - 4 * a * c)) / (2 * a);
    const double swing = depth * (h - 2 * fmod * h * h);
    near(m::mtie(t, quarter), swing, 0.001 * swing, "mtie over a quarter period of edges");
}

void test_mtie_picks_worst()
{
    // two bumps of 3 and 5, in both orders, windows of 4 samples
    std::vector<double> a(40, 0.0), b(40, 0.0);
    a[10] = 3;
    a[30] = -5;
    b[10] = -5;
    b[30] = 3;
    near(m::mtie(a, 4), 5, 1e-12, "mtie worst window, small bump first");
    near(m::mtie(b, 4), 5, 1e-12, "mtie worst window, large bump first");

    // sliding window against a direct search on a fixed-seed random walk
    std::mt19937 rng(7);
    std::normal_distribution<double> step(0, 1);
    std::vector<double> walk(500);
    double x = 0;
    for (double& v : walk)
        v = x += step(rng);
    bool all = true;
    for (std::size_t w : {2u, 3u, 17u, 100u, 499u, 500u}) {
        double direct = 0;
        for (std::size_t i = 0; i + w <= walk.size(); ++i) {
            double lo = walk[i], hi = walk[i];
            for (std::size_t j = i; j < i + w; ++j) {
                lo = std::min(lo, walk[j]);
                hi = std::max(hi, walk[j]);
            }
            direct = std::max(direct, hi - lo);
        }
        all = all && std::fabs(m::mtie(walk, w) - direct) < 1e-12;
    }
    check(all, "mtie matches a direct search on a random walk");
}

void test_tie_rejects_bad_input()
{
    Edges e = carrier(600e6, 1e-6);
    throws<std::invalid_argument>([] { m::tie({}, 0, 600e6); }, "tie: empty");
    throws<std::invalid_argument>([] { m::tie({1e-9}, 0, 600e6); }, "tie: one edge");
    Edges swapped = e;
    std::swap(swapped[10], swapped[11]);
    throws<std::invalid_argument>([&] { m::tie(swapped, 0, 600e6); }, "tie: swapped edges");
    Edges twice = e;
    twice[11] = twice[10];
    throws<std::invalid_argument>([&] { m::tie(twice, 0, 600e6); }, "tie: repeated edge");
    Edges gap = e;
    gap[5] = nan_value;
    throws<std::invalid_argument>([&] { m::tie(gap, 0, 600e6); }, "tie: NaN edge");
    gap[5] = inf_value;
    throws<std::invalid_argument>([&] { m::tie(gap, 0, 600e6); }, "tie: Inf edge");
    throws<std::invalid_argument>([&] { m::tie(e, nan_value, 600e6); }, "tie: NaN t0");
    throws<std::invalid_argument>([&] { m::tie(e, 0, 0); }, "tie: zero carrier");
    throws<std::invalid_argument>([&] { m::tie(e, 0, nan_value); }, "tie: NaN carrier");
    throws<std::invalid_argument>([] { m::tie_pp({1.0}); }, "tie_pp: one value");
    throws<std::invalid_argument>([] { m::tie_pp({1.0, nan_value, 2.0}); }, "tie_pp: NaN");
    throws<std::invalid_argument>([] { m::mtie({1.0, 2.0, 3.0}, 4); }, "mtie: window too long");
    throws<std::invalid_argument>([] { m::mtie({1.0, 2.0, 3.0}, 1); }, "mtie: window of 1");
    throws<std::invalid_argument>([] { m::mtie({1.0, inf_value, 3.0}, 2); }, "mtie: Inf");
}

// SPECTRUM

void test_clean_carrier()
{
    // a clean carrier reads the whole fundamental, at its own frequency, off the grid
    const Edges e = carrier(600.0123e6, 40e-6, 3e-9);
    const m::Line line = m::spread_peak(e, 100e3, 600e6, 0.07);
    near(db(line.power), 0, 0.01, "clean carrier reads 0 dB");
    near(line.frequency, 600.0123e6, 1e3, "clean carrier frequency");
}

void test_two_tones_both_orders()
{
    // 600 MHz for 30 us and 604 MHz for 15 us, in both time orders: the longer tone is the
    // higher line whichever comes first; swapping the durations moves the peak
    auto join = [](double f1, double d1, double f2, double d2) {
        Edges e = carrier(f1, d1);
        const Edges tail = carrier(f2, d2, e.back() + 1 / f2);
        e.insert(e.end(), tail.begin(), tail.end());
        return e;
    };
    near(m::spread_peak(join(600e6, 30e-6, 604e6, 15e-6), 100e3, 600e6, 0.07).frequency, 600e6,
         2e3, "longer tone first wins");
    near(m::spread_peak(join(604e6, 15e-6, 600e6, 30e-6), 100e3, 600e6, 0.07).frequency, 600e6,
         2e3, "longer tone second wins");
    near(m::spread_peak(join(600e6, 15e-6, 604e6, 30e-6), 100e3, 600e6, 0.07).frequency, 604e6,
         2e3, "durations swapped, the other tone wins");
}

void test_triangle_lines()
{
    // centre spread 7 % at 50 kHz around 600 MHz, rbw 10 kHz below the line spacing
    const double fc = 600e6, depth = 0.07, fmod = 50e3, rbw = 10e3;
    const Edges e = triangle(fc, depth, fmod, 230e-6);
    const m::Spectrum s = m::rbw_spectrum(e, rbw, fc * (1 - depth / 2), fc * (1 + depth / 2));

    // every line against the Fourier series of one period
    const long lines = long(fc * depth / 2 / fmod);
    const std::vector<double> exact = triangle_lines(fc, depth, fmod, lines);
    double worst = 0, mean = 0, top = 0;
    long count = 0;
    for (long n = -lines; n <= lines; ++n) {
        const double f = fc + double(n) * fmod;
        const double p = m::highest(s, f - fmod / 2, f + fmod / 2).power;
        const double want = exact[std::size_t(n + lines)];
        if (want > 1e-4)
            worst = std::max(worst, std::fabs(db(p) - db(want)));
        top = std::max(top, p);
        if (std::labs(n) <= lines * 4 / 5) {
            mean += p;
            ++count;
        }
    }
    mean /= double(count);
    check(worst < 0.1, "every line above -40 dBc within 0.1 dB of the Fourier series (worst " +
                           std::to_string(worst) + " dB)");

    // the mean line sits at 10 log(delta f / F) = 29.2 dB down; the two ramps add their
    // contributions line by line, so lines swing between nulls and twice the mean and the
    // highest stands about 3 dB above the mean
    const double delta = fc * depth;
    near(-db(mean), db(delta / fmod), 0.5, "mean line level is 10 log(delta f / F)");
    double exact_top = 0;
    for (double p : exact)
        exact_top = std::max(exact_top, p);
    near(db(top), db(exact_top), 0.1, "highest line against the Fourier series");
    near(db(m::highest(s, 0, 1e12).power), db(exact_top), 0.1, "highest over the band");
}

void test_peak_drop()
{
    const double fc = 600e6, depth = 0.07, fmod = 50e3, rbw = 10e3;
    const Edges spread = triangle(fc, depth, fmod, 230e-6);
    const Edges clean = carrier(fc, 230e-6);
    const std::vector<double> lines = triangle_lines(fc, depth, fmod, 420);
    const double exact = -db(*std::max_element(lines.begin(), lines.end()));
    const double drop = m::peak_drop(spread, clean, rbw, fc, depth).average_db;
    near(drop, exact, 0.1, "peak drop at 10 kHz against the highest Fourier line");
    check(drop > 25 && drop < 27.5, "peak drop lies 3 dB under 10 log(delta f / F)");

    // swapped arguments read the rise, not the drop
    near(m::peak_drop(clean, spread, rbw, fc, depth).average_db, -drop, 0.01,
         "peak drop with arguments swapped");

    // a factor of 2 in the carrier (edges of the halved clock) halves delta f: 3 dB less
    const Edges half = triangle(fc / 2, depth, fmod, 230e-6);
    const double halved = m::peak_drop(half, carrier(fc / 2, 230e-6), rbw, fc / 2, depth).average_db;
    near(drop - halved, db(2), 0.5, "halved carrier drops 3 dB less");
    check(std::fabs(halved - drop) > 0.5, "peak drop: carrier halved is seen");
}

void test_spread_sign()
{
    // up-spread and down-spread around 600 MHz: the spectrum's centroid and the highest
    // line move to the side of the spread
    const double fc = 600e6, depth = 0.07, fmod = 50e3, rbw = 100e3;
    for (double sign : {1.0, -1.0}) {
        const Edges e = up_triangle(fc, depth, fmod, 2.12 / rbw + 2 / fmod, sign);
        const m::Spectrum s = m::rbw_spectrum(e, rbw, fc * (1 - depth), fc * (1 + depth));
        double moment = 0, total = 0;
        for (std::size_t i = 0; i < s.power.size(); ++i) {
            moment += s.power[i] * (s.f_start + double(i) * s.step);
            total += s.power[i];
        }
        const std::string side = sign > 0 ? "up" : "down";
        near(moment / total, fc * (1 + sign * depth / 2), 0.02 * fc * depth,
             side + "-spread centroid");
        const double f = m::spread_peak(e, rbw, fc, depth).frequency;
        check(sign * (f - fc) > 0, side + "-spread peak on its own side");
    }
}

void test_row_case()
{
    // the row's conditions without swallows, 7 % up-spread at 100 kHz rbw, against the
    // Fourier lines seen through the same Gaussian filter; several lines share the filter,
    // and where the ramps turn round they are all high, so the drop is well under
    // 10 log(delta f / rbw) = 26.2 dB
    const double fc = 600e6, depth = 0.07, fmod = 50e3, rbw = 100e3;
    const double centre = fc * (1 + depth / 2), relative = depth / (1 + depth / 2);
    const long lines = 460;
    const std::vector<double> exact = triangle_lines(centre, relative, fmod, lines);
    double top = 0;
    for (double f = -lines * fmod; f <= lines * fmod; f += rbw / 100) {
        double sum = 0;
        for (long n = -lines; n <= lines; ++n) {
            const double x = (f - double(n) * fmod) / rbw;
            if (std::fabs(x) < 3)
                sum += exact[std::size_t(n + lines)] * std::exp(-4 * std::log(2.0) * x * x);
        }
        top = std::max(top, sum);
    }
    const double drop = m::peak_drop(up_triangle(fc, depth, fmod, 2.12 / rbw + 3 / fmod),
                                     carrier(fc, 80e-6), rbw, fc, depth).average_db;
    std::printf("     ideal 7 %% up-spread at 100 kHz rbw: peak drop %.2f dB, lines %.2f dB\n",
                drop, -db(top));
    near(drop, -db(top), 0.05, "ideal up-spread at 100 kHz against the filtered Fourier lines");
}

void test_missing_edges()
{
    // a train at f_r missing every m-th edge: its f_r line is (m - 1) / m in amplitude, as a
    // pulse train's; the line f_r / m below carries 1 / m of the rate, read against its own
    // frequency (m - 1) / m f_r
    const double fr = 600e6, rbw = 100e3;
    for (int every : {10, 15}) {
        const Edges full = carrier(fr, 40e-6, 3e-9);
        Edges e;
        for (std::size_t k = 0; k < full.size(); ++k)
            if (k % std::size_t(every) != std::size_t(every) - 1)
                e.push_back(full[k]);
        const double want = db(std::pow(double(every - 1) / every, 2));
        const m::Line line = m::rbw_peak(e, rbw, fr * 0.99, fr * 1.01);
        near(db(line.power), want, 0.01,
             "train missing every " + std::to_string(every) + "th edge: line at (m - 1) / m");
        near(line.frequency, fr, 1e3, "train missing every " + std::to_string(every) + "th edge: frequency");
        const m::Line side = m::rbw_peak(e, rbw, fr * (1 - 1.5 / every), fr * (1 - 0.5 / every));
        near(db(side.power), db(1.0 / ((every - 1) * (every - 1))), 0.05,
             "train missing every " + std::to_string(every) + "th edge: line f_r / m below");
    }
}

void test_top_of_spread()
{
    // a DSSC-like record: the ring at 15/14 f_c, every 15th edge swallowed, so the edges keep
    // the mean rate f_c while the highest line lies at the top of the spread, 0.6 dB down;
    // near f_c there is only the 1/15 line, 23.5 dB down
    const double fc = 600e6, fr = fc * 15 / 14, rbw = 100e3;
    const Edges ring = carrier(fr, 60e-6, 1e-9);
    Edges e;
    for (std::size_t k = 0; k < ring.size(); ++k)
        if (k % 15 != 14)
            e.push_back(ring[k]);
    near(double(e.size()) / (e.back() - e.front()), fc, 1e-4 * fc, "top of the spread: mean rate f_c");
    const m::Line line = m::spread_peak(e, rbw, fc, 0.07);
    near(line.frequency, fr, 2e3, "top of the spread: highest line found at 15/14 f_c");
    near(db(line.power), db(std::pow(14.0 / 15, 2)), 0.01, "top of the spread: its level");
    const m::Line low = m::rbw_peak(e, rbw, fc * 0.99, fc * 1.01);
    check(db(line.power) - db(low.power) > 20, "top of the spread: the line at f_c is 20 dB lower");
}

// Edges of a linear chirp f0 + k t over [0, duration].
Edges chirp(double f0, double k, double duration)
{
    Edges e;
    for (long n = 0;; ++n) {
        // f0 t + k t^2 / 2 = n
        const double t = 2 * double(n) / (f0 + std::sqrt(f0 * f0 + 2 * k * double(n)));
        if (t > duration)
            break;
        e.push_back(t);
    }
    return e;
}

void test_chirp_peak_detector()
{
    // a linear chirp through a Gaussian window of sigma: the peak detector reads
    // 10 log sqrt(1 + (2 pi sigma^2 k)^2), about 10 log(2 pi sigma^2 k); 22.7 dB at the row's
    // 100 kHz rbw and 4.2 MHz/us (7 % of 600 MHz in 10 us)
    const double rbw = 100e3, sigma = std::sqrt(std::log(2.0)) / (pi * rbw);
    const double f0 = 560e6, duration = 30e-6;
    for (double k : {4.2e12, 8.4e12}) {
        const Edges e = chirp(f0, k, duration);
        const double x = 2 * pi * sigma * sigma * k;
        const double want = 10 * std::log10(std::sqrt(1 + x * x));
        const m::Spectrum s = m::rbw_spectrum(e, rbw, f0, f0 + k * duration);
        const double got = -db(m::highest(s, f0 + k * 5 * sigma, f0 + k * (duration - 5 * sigma),
                                          m::Detector::peak).power);
        near(got, want, 0.05, "chirp at " + std::to_string(k * 1e-12) + " MHz/us: peak detector reads 10 log(2 pi sigma^2 k)");
        if (k == 4.2e12)
            near(got, 22.7, 0.05, "chirp at the row's rate: 22.7 dB");
        // the average detector reads lower power: the chirp passes each bin once
        check(-db(m::highest(s, f0 + k * 5 * sigma, f0 + k * (duration - 5 * sigma)).power) > got + 1,
              "chirp: the average detector reads below the peak detector");
    }
    // a factor of 2 in the rate is 3 dB
    const Edges slow = chirp(f0, 4.2e12, duration), fast = chirp(f0, 8.4e12, duration);
    const double a = -db(m::rbw_peak(slow, rbw, 570e6, 660e6, m::Detector::peak).power);
    const double b = -db(m::rbw_peak(fast, rbw, 600e6, 780e6, m::Detector::peak).power);
    near(b - a, db(2), 0.05, "chirp: rate doubled reads 3 dB lower");
}

void test_row_detectors()
{
    // Q1: at 7 %, 50 kHz and 100 kHz rbw the peak detector reads about 17 dB for any
    // triangle, the two sweeps of each turn adding; the average detector reads more
    const double fc = 600e6, depth = 0.07, fmod = 50e3, rbw = 100e3;
    const m::PeakDrop drop = m::peak_drop(up_triangle(fc, depth, fmod, 2.12 / rbw + 3 / fmod),
                                          carrier(fc, 80e-6), rbw, fc, depth);
    std::printf("     ideal 7 %% up-spread at 100 kHz rbw: average %.2f dB, peak %.2f dB\n",
                drop.average_db, drop.peak_db);
    near(drop.peak_db, 17.4, 1.0, "peak detector near 17 dB at the row's conditions");
    check(drop.average_db > drop.peak_db + 4, "average detector reads more drop than the peak detector");
}

void test_spectrum_rejects_bad_input()
{
    const Edges e = carrier(600e6, 30e-6);
    auto peak = [](const Edges& x, double rbw) { return m::spread_peak(x, rbw, 600e6, 0.07); };
    throws<std::invalid_argument>([&] { peak(carrier(600e6, 10e-6), 100e3); },
                                  "spectrum: record shorter than the window");
    throws<std::invalid_argument>([&] { peak({}, 100e3); }, "spectrum: empty");
    Edges bad = e;
    bad[1000] = nan_value;
    throws<std::invalid_argument>([&] { peak(bad, 100e3); }, "spectrum: NaN edge");
    bad[1000] = inf_value;
    throws<std::invalid_argument>([&] { peak(bad, 100e3); }, "spectrum: Inf edge");
    bad = e;
    std::swap(bad[1000], bad[1001]);
    throws<std::invalid_argument>([&] { peak(bad, 100e3); }, "spectrum: swapped edges");
    throws<std::invalid_argument>([&] { peak(e, 0); }, "spectrum: zero rbw");
    throws<std::invalid_argument>([&] { peak(e, nan_value); }, "spectrum: NaN rbw");
    throws<std::invalid_argument>([&] { m::rbw_peak(e, 100e3, 610e6, 590e6); },
                                  "spectrum: inverted range");
    throws<std::invalid_argument>([&] { m::rbw_peak(e, 1e3, 1e6, 3e9); },
                                  "spectrum: rbw too fine for the band asked");
    throws<std::invalid_argument>([&] { m::spread_peak(e, 100e3, 600e6, 0); },
                                  "spread peak: zero depth");
    throws<std::invalid_argument>([&] { m::spread_peak(e, 100e3, 600e6, -0.07); },
                                  "spread peak: negative depth");
    throws<std::invalid_argument>([&] { m::spread_peak(e, 100e3, 600e6, 7); },
                                  "spread peak: depth in percent, not a fraction");
    throws<std::invalid_argument>([&] { m::spread_peak(e, 100e3, nan_value, 0.07); },
                                  "spread peak: NaN carrier");
    throws<std::invalid_argument>([&] { m::peak_drop(e, {}, 100e3, 600e6, 0.07); },
                                  "peak drop: unspread record missing");
    throws<std::invalid_argument>([&] { m::peak_drop({}, e, 100e3, 600e6, 0.07); },
                                  "peak drop: spread record missing");
    throws<std::invalid_argument>([&] { m::peak_drop(e, e, 100e3, 0, 0.07); },
                                  "peak drop: zero carrier");
    const m::Spectrum s = m::rbw_spectrum(e, 100e3, 599e6, 601e6);
    throws<std::invalid_argument>([&] { m::highest(s, 700e6, 701e6); },
                                  "highest: range outside the spectrum");
    m::Spectrum garbled = s;
    garbled.power[3] = nan_value;
    throws<std::invalid_argument>([&] { m::highest(garbled, 599e6, 601e6); }, "highest: NaN");
    garbled = s;
    garbled.peak[3] = inf_value;
    throws<std::invalid_argument>([&] { m::highest(garbled, 599e6, 601e6, m::Detector::peak); },
                                  "highest: Inf in the peak detector");
    garbled = s;
    garbled.peak.clear();
    throws<std::invalid_argument>([&] { m::highest(garbled, 599e6, 601e6, m::Detector::peak); },
                                  "highest: peak detector missing");
}

// INTEGRATED JITTER

void test_jitter()
{
    const double fc = 600e6;

    // flat -100 dBc/Hz, single-sided L(f), both sidebands counted
    const double flat = std::sqrt(2e-10 * (25e6 - 1e4)) / (2 * pi * fc);
    const std::vector<double> f = {1e3, 1e4, 1e5, 1e6, 1e7, 1e8};
    const std::vector<double> l(f.size(), -100);
    near(m::integrated_jitter(f, l, fc), flat, 1e-6 * flat, "flat -100 dBc/Hz");
    check(std::fabs(m::integrated_jitter(f, l, 2 * fc) - flat) > 0.1 * flat,
          "jitter: carrier doubled is seen");

    // -20 dB a decade from -80 dBc/Hz at 10 kHz: 2 L1 f1^2 (1/f_lo - 1/f_hi)
    std::vector<double> slope;
    for (double x : f)
        slope.push_back(-80 - 20 * std::log10(x / 1e4));
    const double want = std::sqrt(2 * 1e-8 * 1e8 * (1 / 1e4 - 1 / 25e6)) / (2 * pi * fc);
    near(m::integrated_jitter(f, slope, fc), want, 1e-6 * want, "-20 dB a decade");

    // -10 dB a decade: 2 L1 f1 ln(f_hi / f_lo)
    std::vector<double> tenth;
    for (double x : f)
        tenth.push_back(-80 - 10 * std::log10(x / 1e4));
    const double ln = std::sqrt(2 * 1e-8 * 1e4 * std::log(25e6 / 1e4)) / (2 * pi * fc);
    near(m::integrated_jitter(f, tenth, fc), ln, 1e-6 * ln, "-10 dB a decade");

    // a 20 dB bump in one decade, placed low then high: the integral weighs it by offset
    std::vector<double> low(l), high(l);
    low[2] = -80;
    high[4] = -80;
    check(m::integrated_jitter(f, high, fc) > 2 * m::integrated_jitter(f, low, fc),
          "jitter: a bump at high offset outweighs the same bump at low offset");

    throws<std::invalid_argument>([&] { m::integrated_jitter({2e4, 1e8}, {-100, -100}, fc); },
                                  "jitter: table starts above 10 kHz");
    throws<std::invalid_argument>([&] { m::integrated_jitter({1e3, 1e7}, {-100, -100}, fc); },
                                  "jitter: table ends below 25 MHz");
    throws<std::invalid_argument>([&] { m::integrated_jitter({1e3, 1e8}, {-100}, fc); },
                                  "jitter: sizes differ");
    throws<std::invalid_argument>([&] { m::integrated_jitter({1e8, 1e3}, {-100, -100}, fc); },
                                  "jitter: offsets descending");
    throws<std::invalid_argument>([&] { m::integrated_jitter({1e3, 1e8}, {-100, nan_value}, fc); },
                                  "jitter: NaN level");
    throws<std::invalid_argument>([&] { m::integrated_jitter({1e3, 1e8}, {-100, -100}, inf_value); },
                                  "jitter: Inf carrier");
    throws<std::invalid_argument>([&] { m::integrated_jitter({}, {}, fc); }, "jitter: empty");
}

// FREQUENCY ERROR AND SETTLING

void test_freq_error()
{
    const double f = 50e6;
    const Edges plus = carrier(f * (1 + 50e-6), 3e-6, 7e-9);
    const Edges minus = carrier(f * (1 - 50e-6), 3e-6, 7e-9);
    near(m::freq_error_ppm(plus, 1e-6, 3e-6, f), 50, 1e-3, "+50 ppm");
    near(m::freq_error_ppm(minus, 1e-6, 3e-6, f), -50, 1e-3, "-50 ppm");
    near(m::freq_error_ppm(plus, 1e-6, 3e-6, 2 * f), -0.5e6 + 25, 1e-2, "carrier doubled");
    near(m::ls_period(plus), 1 / (f * (1 + 50e-6)), 1e-18, "least-squares period");

    // an alternating 100 ps wobble moves the least-squares slope by almost nothing
    Edges wobble = carrier(f, 3e-6);
    for (std::size_t k = 0; k < wobble.size(); k += 2)
        wobble[k] += 100e-12;
    check(std::fabs(m::freq_error_ppm(wobble, 0, 3e-6, f)) < 1.0, "wobble averages out");

    throws<std::invalid_argument>([&] { m::freq_error_ppm(plus, 5e-6, 6e-6, f); },
                                  "frequency error: empty window");
    Edges bad = plus;
    bad[20] = nan_value;
    throws<std::invalid_argument>([&] { m::freq_error_ppm(bad, 0, 3e-6, f); },
                                  "frequency error: NaN edge outside or inside the window");
    bad = plus;
    std::swap(bad[20], bad[21]);
    throws<std::invalid_argument>([&] { m::freq_error_ppm(bad, 0, 3e-6, f); },
                                  "frequency error: swapped edges");
    throws<std::invalid_argument>([] { m::ls_period({1.0, 2.0}); }, "ls_period: two edges");
    throws<std::invalid_argument>([] { m::ls_period({1.0, nan_value, 3.0}); }, "ls_period: NaN");
    throws<std::invalid_argument>([&] { m::freq_error_ppm(plus, 1e-6, 3e-6, inf_value); },
                                  "frequency error: Inf target");
}

// Edges whose frequency is off by `ppm` until t_step and exact after it, for t from 0.
Edges stepped(double f, double ppm, double t_step, double duration)
{
    Edges e;
    const double off = 1 / (f * (1 + ppm * 1e-6));
    double t = 0;
    while (t <= duration) {
        e.push_back(t);
        t += t < t_step ? off : 1 / f;
    }
    return e;
}

// r with 3 r^2 - 2 r^3 = level, 0 < level < 1
double kink_fraction(double level)
{
    double lo = 0, hi = 1;
    for (int i = 0; i < 60; ++i) {
        const double r = 0.5 * (lo + hi);
        (3 * r * r - 2 * r * r * r > level ? hi : lo) = r;
    }
    return lo;
}

Edges join(const Edges& a, const Edges& b, double f)
{
    Edges e = a;
    const double shift = a.back() + 1 / f;
    for (double t : b)
        e.push_back(t + shift);
    return e;
}

void test_settle()
{
    // a window [a, a + W] holding the kink at a + c, r = c / W, reads the early error
    // times 3 r^2 - 2 r^3; with 100 ppm before the kink it leaves 10 ppm at r0 and
    // settles at t_step + W (1 - r0)
    const double f = 600e6, window = 5e-6, t_step = 12e-6;
    const double r100 = kink_fraction(0.1), r30 = kink_fraction(10.0 / 30);
    const double want = t_step + window * (1 - r100);
    for (double ppm : {100.0, -100.0})
        near(m::settle_time(stepped(f, ppm, t_step, 30e-6), 0, f), want, 5e-9,
             "settling after a " + std::to_string(int(ppm)) + " ppm step");

    // already within tolerance: one window
    near(m::settle_time(stepped(f, 5, t_step, 30e-6), 0, f), window, 5e-9,
         "settled from the start reads one window");

    // two excursions, large then small and small then large: the later one counts
    const Edges big = stepped(f, 100, t_step, 30e-6), small = stepped(f, 30, 3e-6, 20e-6);
    const Edges big_small = join(big, small, f), small_big = join(small, big, f);
    near(m::settle_time(big_small, 0, f), big.back() + 1 / f + 3e-6 + window * (1 - r30), 5e-9,
         "large then small excursion: the small one sets the time");
    near(m::settle_time(small_big, 0, f), small.back() + 1 / f + t_step + window * (1 - r100),
         5e-9, "small then large excursion: the large one sets the time");

    throws<std::domain_error>([&] { m::settle_time(stepped(f, 100, 40e-6, 30e-6), 0, f); },
                              "settling: never settles");
    throws<std::invalid_argument>([&] { m::settle_time(stepped(f, 100, 1e-6, 4e-6), 0, f); },
                                  "settling: record shorter than the window");
    Edges bad = stepped(f, 100, t_step, 30e-6);
    bad[100] = inf_value;
    throws<std::invalid_argument>([&] { m::settle_time(bad, 0, f); }, "settling: Inf edge");
    throws<std::invalid_argument>([] { m::settle_time({}, 0, 600e6); }, "settling: empty");
}

}

int main()
{
    test_mtie_triangle();
    test_mtie_picks_worst();
    test_tie_rejects_bad_input();
    test_clean_carrier();
    test_two_tones_both_orders();
    test_triangle_lines();
    test_peak_drop();
    test_spread_sign();
    test_row_case();
    test_missing_edges();
    test_top_of_spread();
    test_chirp_peak_detector();
    test_row_detectors();
    test_spectrum_rejects_bad_input();
    test_jitter();
    test_freq_error();
    test_settle();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
