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

// RECORD FREQUENCY RANGE

struct Range {
    double lo;
    double hi;
};

Range block_range(const std::vector<double>& edges)
{
    const std::size_t block = 64;
    if (edges.size() < 2 * block + 1)
        fail("spectrum: " + std::to_string(edges.size()) + " edges, need at least " +
             std::to_string(2 * block + 1));
    Range r{INFINITY, 0.0};
    for (std::size_t k = 0; k + block < edges.size(); k += block) {
        const double f = block / (edges[k + block] - edges[k]);
        r.lo = std::min(r.lo, f);
        r.hi = std::max(r.hi, f);
    }
    return r;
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

    // sampled band: the record's range and the asked range, and at least the carrier's own
    // width, so that the skirts of swallows and dither fold in only from far away
    const Range own = block_range(edges);
    const double band_lo = std::min(own.lo, f_lo) - 8 * rbw;
    const double band_hi = std::max(own.hi, f_hi) + 8 * rbw;
    const double f_mix = 0.5 * (band_lo + band_hi);
    const double fs_least = std::max(4 * (band_hi - band_lo), f_mix);
    std::size_t samples = 1;
    while (samples < fs_least * length)
        samples <<= 1;
    const std::size_t n = 2 * samples;
    if (n > fft_limit)
        fail("spectrum: a " + std::to_string(rbw) + " Hz rbw over " +
             std::to_string((band_hi - band_lo) * 1e-6) + " MHz needs more than 2^24 points");
    if (record < length)
        fail("spectrum: record of " + std::to_string(record * 1e6) + " us is shorter than the " +
             std::to_string(length * 1e6) + " us window of a " + std::to_string(rbw) +
             " Hz rbw");
    const double fs = double(samples) / length;

    std::vector<Complex> twiddle(n / 2);
    for (std::size_t k = 0; k < n / 2; ++k)
        twiddle[k] = std::polar(1.0, -2 * pi * double(k) / double(n));
    std::vector<double> window(samples);
    double gain = 0;
    for (std::size_t m = 0; m < samples; ++m) {
        const double u = (double(m) - 0.5 * double(samples - 1)) / fs;
        window[m] = std::exp(-u * u / (2 * sigma * sigma));
        gain += window[m];
    }

    // window positions a 32nd of a window apart or closer, at most 4096, each at the middle
    // of its own share of the record so that neither end is counted twice
    const std::size_t positions =
        std::min<std::size_t>(4096, std::size_t((record - length) / (length / 32)) + 1);
    const double hop = (record - length) / double(positions);

    std::vector<double> sum(n, 0.0);
    std::vector<Complex> x(n);
    const double origin = edges.front();
    for (std::size_t p = 0; p < positions; ++p) {
        const double start = origin + (double(p) + 0.5) * hop;
        std::size_t k = std::upper_bound(edges.begin(), edges.end(), start) - edges.begin();
        k = k > 0 ? k - 1 : 0;
        for (std::size_t m = 0; m < samples; ++m) {
            const double t = std::min(start + double(m) / fs, edges.back());
            while (k + 2 < edges.size() && edges[k + 1] <= t)
                ++k;
            const double cycles = double(k) + (t - edges[k]) / (edges[k + 1] - edges[k]);
            const double base = cycles - f_mix * (t - origin);
            x[m] = window[m] * std::polar(1.0, 2 * pi * (base - std::floor(base)));
        }
        std::fill(x.begin() + std::ptrdiff_t(samples), x.end(), Complex(0));
        fft(x, twiddle);
        for (std::size_t i = 0; i < n; ++i)
            sum[i] += std::norm(x[i]);
    }

    const double step = fs / double(n);
    const long first = long(std::floor((f_lo - f_mix) / step)) - 1;
    const long last = long(std::ceil((f_hi - f_mix) / step)) + 1;
    Spectrum s{f_mix + double(first) * step, step, {}};
    s.power.reserve(std::size_t(last - first + 1));
    const double scale = 1.0 / (double(positions) * gain * gain);
    for (long i = first; i <= last; ++i)
        s.power.push_back(sum[std::size_t((i + long(n)) % long(n))] * scale);
    return s;
}

Line highest(const Spectrum& spectrum, double f_lo, double f_hi)
{
    check_values(spectrum.power, 1, "spectrum");
    check_positive(spectrum.step, "spectrum step");
    check_finite(spectrum.f_start, "spectrum start");
    check_finite(f_lo, "f_lo");
    check_finite(f_hi, "f_hi");
    const auto& p = spectrum.power;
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

Line rbw_peak(const std::vector<double>& edges, double rbw, double f_lo, double f_hi)
{
    return highest(rbw_spectrum(edges, rbw, f_lo, f_hi), f_lo, f_hi);
}

Line rbw_peak(const std::vector<double>& edges, double rbw)
{
    check_edges(edges, 3, "spectrum edges");
    check_positive(rbw, "rbw");
    const Range own = block_range(edges);
    return rbw_peak(edges, rbw, own.lo - 4 * rbw, own.hi + 4 * rbw);
}

double peak_drop_db(const std::vector<double>& spread_edges,
                    const std::vector<double>& unspread_edges, double rbw)
{
    const double spread = rbw_peak(spread_edges, rbw).power;
    const double unspread = rbw_peak(unspread_edges, rbw).power;
    return 10 * std::log10(unspread / spread);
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
