#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <deque>
#include <stdexcept>
#include <string>

namespace urbel::measure {

namespace {

using Complex = std::complex<double>;

const double pi = 3.14159265358979323846;

// largest FFT the spectrum may take
const std::size_t fft_limit = std::size_t(1) << 24;

void fail(const std::string& what) { throw std::invalid_argument(what); }

void check_finite(double x, const char* name)
{
    if (!std::isfinite(x))
        fail(std::string(name) + " is not finite");
}

void check_positive(double x, const char* name)
{
    check_finite(x, name);
    if (!(x > 0))
        fail(std::string(name) + " must be positive, not " + std::to_string(x));
}

void check_values(const std::vector<double>& v, std::size_t least, const char* name)
{
    if (v.size() < least)
        fail(std::string(name) + ": " + std::to_string(v.size()) + " values, need at least " +
             std::to_string(least));
    for (std::size_t i = 0; i < v.size(); ++i)
        if (!std::isfinite(v[i]))
            fail(std::string(name) + ": value " + std::to_string(i) + " is not finite");
}

void check_edges(const std::vector<double>& edges, std::size_t least, const char* name)
{
    check_values(edges, least, name);
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] > edges[i - 1]))
            fail(std::string(name) + ": edge " + std::to_string(i) + " does not follow edge " +
                 std::to_string(i - 1));
}

// FFT

void fft(std::vector<Complex>& x, const std::vector<Complex>& twiddle)
{
    const std::size_t n = x.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j |= bit;
        if (i < j)
            std::swap(x[i], x[j]);
    }
    for (std::size_t len = 2; len <= n; len <<= 1) {
        const std::size_t half = len / 2, stride = n / len;
        for (std::size_t i = 0; i < n; i += len)
            for (std::size_t k = 0; k < half; ++k) {
                const Complex u = x[i + k];
                const Complex v = x[i + k + half] * twiddle[k * stride];
                x[i + k] = u + v;
                x[i + k + half] = u - v;
            }
    }
}

}

// TIE AND MTIE

std::vector<double> tie(const std::vector<double>& edges, double t0, double f_carrier)
{
    check_edges(edges, 2, "tie edges");
    check_finite(t0, "tie t0");
    check_positive(f_carrier, "carrier frequency");
    std::vector<double> out(edges.size());
    for (std::size_t k = 0; k < edges.size(); ++k)
        out[k] = (edges[k] - t0) - double(k) / f_carrier;
    return out;
}

double tie_pp(const std::vector<double>& tie)
{
    check_values(tie, 2, "tie");
    const auto [lo, hi] = std::minmax_element(tie.begin(), tie.end());
    return *hi - *lo;
}

double mtie(const std::vector<double>& tie, std::size_t window)
{
    check_values(tie, 2, "tie");
    if (window < 2 || window > tie.size())
        fail("mtie window of " + std::to_string(window) + " samples, must be 2 to " +
             std::to_string(tie.size()));

    // sliding max and min, indices kept in monotone queues
    std::deque<std::size_t> up, down;
    double worst = 0;
    for (std::size_t i = 0; i < tie.size(); ++i) {
        while (!up.empty() && tie[up.back()] <= tie[i])
            up.pop_back();
        while (!down.empty() && tie[down.back()] >= tie[i])
            down.pop_back();
        up.push_back(i);
        down.push_back(i);
        if (up.front() + window <= i)
            up.pop_front();
        if (down.front() + window <= i)
            down.pop_front();
        if (i + 1 >= window)
            worst = std::max(worst, tie[up.front()] - tie[down.front()]);
    }
    return worst;
}

// SPECTRUM
// Each window's sum runs over the edges mixed down by f_mix, c_k = w_k exp(-j 2 pi f_mix t_k).
// An edge sits d_k from the nearest point of a grid at fs, so exp(-j 2 pi v t_k) is the grid
// point's phase times the Taylor series of exp(-j 2 pi v d_k). Each power of d_k is summed onto
// the grid and transformed, and the series is put back together bin by bin. With fs at least
// 4 times the largest offset v the series' argument stays under pi / 4, and 16 terms leave an
// error under 1e-15, so the sum is exact and nothing aliases.

Spectrum rbw_spectrum(const std::vector<double>& edges, double rbw, double f_lo, double f_hi)
{
    check_edges(edges, 3, "spectrum edges");
    check_positive(rbw, "rbw");
    check_positive(f_lo, "spectrum f_lo");
    check_positive(f_hi, "spectrum f_hi");
    if (!(f_hi > f_lo))
        fail("spectrum: f_hi must be above f_lo");

    const double sigma = std::sqrt(std::log(2.0)) / (pi * rbw);
    const double length = 8 * sigma;
    const double record = edges.back() - edges.front();
    if (record < length)
        fail("spectrum: record of " + std::to_string(record * 1e6) + " us is shorter than the " +
             std::to_string(length * 1e6) + " us window of a " + std::to_string(rbw) +
             " Hz rbw");

    // grid
    const int terms = 16;
    const double f_mix = 0.5 * (f_lo + f_hi);
    const double reach = 0.5 * (f_hi - f_lo) + 4 * rbw;
    const double fs = 4 * reach;
    std::size_t n = 1;
    while (double(n) < 2 * fs * length)
        n <<= 1;
    if (n > fft_limit)
        fail("spectrum: a " + std::to_string(rbw) + " Hz rbw over " +
             std::to_string((f_hi - f_lo) * 1e-6) + " MHz needs more than 2^24 points");
    const double step = fs / double(n);

    std::vector<Complex> twiddle(n / 2);
    for (std::size_t k = 0; k < n / 2; ++k)
        twiddle[k] = std::polar(1.0, -2 * pi * double(k) / double(n));

    // bins in [f_lo, f_hi] and one beyond each end
    const long first = long(std::floor((f_lo - f_mix) / step)) - 1;
    const long last = long(std::ceil((f_hi - f_mix) / step)) + 1;
    const std::size_t bins = std::size_t(last - first + 1);

    // window positions a 32nd of a window apart or closer, at most 4096, each at the middle
    // of its own share of the record so that neither end is counted twice
    const std::size_t positions =
        std::min<std::size_t>(4096, std::size_t((record - length) / (length / 32)) + 1);
    const double hop = (record - length) / double(positions);

    // |X|^2 / (f W)^2, W the integral of the window over +-4 sigma
    const double area = sigma * std::sqrt(2 * pi) * std::erf(4 / std::sqrt(2.0));
    std::vector<double> scale(bins);
    for (std::size_t i = 0; i < bins; ++i) {
        const double f = f_mix + double(first + long(i)) * step;
        if (!(f > 0))
            fail("spectrum: the range reaches 0 Hz");
        scale[i] = 1.0 / (f * area * f * area);
    }

    std::vector<std::vector<Complex>> grid(terms, std::vector<Complex>(n));
    std::vector<double> sum(bins, 0.0), most(bins, 0.0);
    const double origin = edges.front();
    for (std::size_t p = 0; p < positions; ++p) {
        const double start = origin + (double(p) + 0.5) * hop;
        const double centre = start + 0.5 * length;
        for (auto& g : grid)
            std::fill(g.begin(), g.end(), Complex(0));

        auto k = std::lower_bound(edges.begin(), edges.end(), start);
        for (; k != edges.end() && *k <= start + length; ++k) {
            const double t = *k - start;
            const double u = *k - centre;
            const double weight = std::exp(-u * u / (2 * sigma * sigma));
            const double cycles = f_mix * (*k - origin);
            Complex c = weight * std::polar(1.0, -2 * pi * (cycles - std::floor(cycles)));
            const double slot = std::round(t * fs);
            const double offset = t * fs - slot;  // d_k fs, within +-0.5
            const std::size_t m = std::size_t(slot) % n;
            for (int q = 0; q < terms; ++q) {
                grid[std::size_t(q)][m] += c;
                c *= offset;
            }
        }

        for (auto& g : grid)
            fft(g, twiddle);

        for (std::size_t i = 0; i < bins; ++i) {
            const long bin = first + long(i);
            const std::size_t at = std::size_t((bin % long(n) + long(n)) % long(n));
            // z = -j 2 pi v / fs; sum over q of z^q / q! times term q, by Horner
            const Complex z(0, -2 * pi * double(bin) * step / fs);
            Complex x = grid[terms - 1][at];
            for (int q = terms - 1; q >= 1; --q)
                x = grid[std::size_t(q - 1)][at] + x * z / double(q);
            const double power = std::norm(x) * scale[i];
            sum[i] += power;
            most[i] = std::max(most[i], power);
        }
    }

    Spectrum s{f_mix + double(first) * step, step, {}, std::move(most)};
    s.power.resize(bins);
    for (std::size_t i = 0; i < bins; ++i)
        s.power[i] = sum[i] / double(positions);
    return s;
}

Line highest(const Spectrum& spectrum, double f_lo, double f_hi, Detector detector)
{
    const auto& p = detector == Detector::peak ? spectrum.peak : spectrum.power;
    check_values(p, 1, detector == Detector::peak ? "spectrum (peak)" : "spectrum");
    check_positive(spectrum.step, "spectrum step");
    check_finite(spectrum.f_start, "spectrum start");
    check_finite(f_lo, "f_lo");
    check_finite(f_hi, "f_hi");
    const double f0 = spectrum.f_start, df = spectrum.step;

    // every local maximum refined, since the grid may favour a slightly lower line
    bool found = false;
    Line best{0, 0};
    for (std::size_t i = 0; i < p.size(); ++i) {
        const double f = f0 + double(i) * df;
        if (f < f_lo || f > f_hi)
            continue;
        Line line{f, p[i]};
        const bool inner = i > 0 && i + 1 < p.size();
        if (inner && p[i] >= p[i - 1] && p[i] >= p[i + 1] && p[i - 1] > 0 && p[i + 1] > 0) {
            const double a = std::log(p[i - 1]), b = std::log(p[i]), c = std::log(p[i + 1]);
            const double curve = a - 2 * b + c;
            if (curve < 0) {
                const double shift = 0.5 * (a - c) / curve;
                const double at = f + shift * df;
                if (at >= f_lo && at <= f_hi)
                    line = {at, std::exp(b - 0.25 * (a - c) * shift)};
            }
        }
        if (!found || line.power > best.power)
            best = line;
        found = true;
    }
    if (!found)
        fail("highest: no spectrum point in the range asked");
    return best;
}

Line rbw_peak(const std::vector<double>& edges, double rbw, double f_lo, double f_hi,
              Detector detector)
{
    return highest(rbw_spectrum(edges, rbw, f_lo, f_hi), f_lo, f_hi, detector);
}

Line spread_peak(const std::vector<double>& edges, double rbw, double f_carrier, double depth,
                 Detector detector)
{
    check_positive(f_carrier, "carrier frequency");
    check_positive(depth, "spread depth");
    if (!(depth < 0.5))
        fail("spread depth " + std::to_string(depth) + " is not a fraction under 0.5");
    return rbw_peak(edges, rbw, f_carrier * (1 - depth), f_carrier * (1 + 2 * depth), detector);
}

PeakDrop peak_drop(const std::vector<double>& spread_edges,
                   const std::vector<double>& unspread_edges, double rbw, double f_carrier,
                   double depth)
{
    check_positive(f_carrier, "carrier frequency");
    check_positive(depth, "spread depth");
    if (!(depth < 0.5))
        fail("spread depth " + std::to_string(depth) + " is not a fraction under 0.5");
    const double lo = f_carrier * (1 - depth), hi = f_carrier * (1 + 2 * depth);
    const Spectrum spread = rbw_spectrum(spread_edges, rbw, lo, hi);
    const Spectrum unspread = rbw_spectrum(unspread_edges, rbw, lo, hi);
    const auto drop = [&](Detector d) {
        return 10 * std::log10(highest(unspread, lo, hi, d).power / highest(spread, lo, hi, d).power);
    };
    return {drop(Detector::average), drop(Detector::peak)};
}

// INTEGRATED JITTER

double integrated_jitter(const std::vector<double>& offsets, const std::vector<double>& l_dbc,
                         double f_carrier, double f_lo, double f_hi)
{
    check_edges(offsets, 2, "phase noise offsets");
    check_values(l_dbc, 2, "phase noise levels");
    if (l_dbc.size() != offsets.size())
        fail("phase noise: " + std::to_string(offsets.size()) + " offsets but " +
             std::to_string(l_dbc.size()) + " levels");
    check_positive(offsets.front(), "lowest offset");
    check_positive(f_carrier, "carrier frequency");
    check_positive(f_lo, "integration f_lo");
    check_positive(f_hi, "integration f_hi");
    if (!(f_hi > f_lo))
        fail("integration: f_hi must be above f_lo");
    if (offsets.front() > f_lo || offsets.back() < f_hi)
        fail("phase noise table does not cover the integration range");

    // L = L1 (f / f1)^a on each segment, integrated in closed form
    double area = 0;
    for (std::size_t i = 0; i + 1 < offsets.size(); ++i) {
        const double f1 = offsets[i], f2 = offsets[i + 1];
        const double x1 = std::max(f1, f_lo), x2 = std::min(f2, f_hi);
        if (!(x2 > x1))
            continue;
        const double slope = (l_dbc[i + 1] - l_dbc[i]) / 10 * std::log(10.0) / std::log(f2 / f1);
        const double level = std::pow(10.0, l_dbc[i] / 10) * std::pow(x1 / f1, slope);
        const double span = std::log(x2 / x1);
        const double e = slope + 1;
        area += level * x1 * (std::fabs(e * span) < 1e-12 ? span : std::expm1(e * span) / e);
    }
    return std::sqrt(2 * area) / (2 * pi * f_carrier);
}

// FREQUENCY ERROR AND SETTLING

double ls_period(const std::vector<double>& edges)
{
    check_edges(edges, 3, "edges");
    const double n = double(edges.size());
    const double k_mean = 0.5 * (n - 1);
    double t_mean = 0;
    for (double t : edges)
        t_mean += t;
    t_mean /= n;
    double skt = 0, skk = 0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        const double kc = double(k) - k_mean;
        skt += kc * (edges[k] - t_mean);
        skk += kc * kc;
    }
    return skt / skk;
}

double freq_error_ppm(const std::vector<double>& edges, double t0, double t1, double f_target)
{
    check_edges(edges, 3, "edges");
    check_finite(t0, "window start");
    check_finite(t1, "window end");
    check_positive(f_target, "target frequency");
    const auto a = std::lower_bound(edges.begin(), edges.end(), t0);
    const auto b = std::upper_bound(edges.begin(), edges.end(), t1);
    if (b - a < 3)
        fail("frequency error: fewer than 3 edges in the window");
    const std::vector<double> inside(a, b);
    return (1.0 / (ls_period(inside) * f_target) - 1.0) * 1e6;
}

double settle_time(const std::vector<double>& edges, double t_start, double f_target,
                   double window, double tol_ppm)
{
    check_edges(edges, 3, "edges");
    check_finite(t_start, "settling start");
    check_positive(f_target, "target frequency");
    check_positive(window, "settling window");
    check_positive(tol_ppm, "settling tolerance");

    // prefix sums of k, k^2, t, k t in long double: windows differ from the whole record
    // by orders of magnitude, and the differences must keep their digits
    const std::size_t n = edges.size();
    const double origin = edges.front();
    std::vector<long double> sk(n + 1, 0), skk(n + 1, 0), st(n + 1, 0), skt(n + 1, 0);
    for (std::size_t k = 0; k < n; ++k) {
        const long double kk = k, t = edges[k] - origin;
        sk[k + 1] = sk[k] + kk;
        skk[k + 1] = skk[k] + kk * kk;
        st[k + 1] = st[k] + t;
        skt[k + 1] = skt[k] + kk * t;
    }

    bool any = false, out = false, was_out = false;
    double first_end = 0, settled_end = 0;
    std::size_t a = std::lower_bound(edges.begin(), edges.end(), t_start) - edges.begin();
    for (std::size_t b = a; b < n; ++b) {
        if (edges[b] - window < t_start)
            continue;
        while (edges[a] < edges[b] - window)
            ++a;
        const long double m = b - a + 1;
        if (m < 3)
            fail("settling: fewer than 3 edges in a window");
        const long double s1 = sk[b + 1] - sk[a], s2 = skk[b + 1] - skk[a];
        const long double y = st[b + 1] - st[a], xy = skt[b + 1] - skt[a];
        const double period = double((m * xy - s1 * y) / (m * s2 - s1 * s1));
        const double ppm = (1.0 / (period * f_target) - 1.0) * 1e6;
        if (!any) {
            any = true;
            first_end = edges[b];
        }
        out = std::fabs(ppm) > tol_ppm;
        if (out) {
            was_out = true;
            settled_end = b + 1 < n ? edges[b + 1] : edges[b];
        }
    }
    if (!any)
        fail("settling: the record after the start is shorter than one window");
    if (out)
        throw std::domain_error("settling: the last window is still outside " +
                                std::to_string(tol_ppm) + " ppm");
    return (was_out ? settled_end : first_end) - t_start;
}

}
