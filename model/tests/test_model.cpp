#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <string>
#include <vector>

#include "../linear.hpp"
#include "../loop.hpp"
#include "../measure.hpp"
#include "../params.hpp"

using namespace urbel;

namespace {

int passed = 0, failed = 0;

void check(bool ok, const std::string& name, const std::string& detail = "") {
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s %s\n", name.c_str(), detail.c_str());
    }
}

std::string cases_dir;

std::string read_text(const std::string& path) {
    std::ifstream f(path);
    std::stringstream s;
    s << f.rdbuf();
    return s.str();
}

Params good_params() { return read_params({cases_dir + "/model_params.txt"}); }

bool throws_param_error(const std::string& text) {
    try {
        params_from_keys(parse_param_text(text, "case"));
    } catch (const ParamError&) {
        return true;
    }
    return false;
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
    std::istringstream in(text);
    std::string out, l;
    while (std::getline(in, l)) {
        if (l.rfind(key + " =", 0) == 0) {
            if (!line.empty()) out += line + "\n";
        } else {
            out += l + "\n";
        }
    }
    return out;
}

// PARAMETER FILE

void test_params() {
    std::string text = read_text(cases_dir + "/model_params.txt");
    check(!text.empty(), "params case readable");
    check(!throws_param_error(text), "params good file parses");

    Params p = good_params();
    check(p.mmd_p == 2 && p.ring_f[7].size() == p.ring_vctrl.size() && p.has_noise, "params values");

    check(throws_param_error(replace_line(text, "lf.r1", "")), "params missing key fails");
    check(throws_param_error(replace_line(text, "lf.r1", "lf.r1 23e3")), "params line without = fails");
    check(throws_param_error(replace_line(text, "lf.c1", "lf.c1 = nan")), "params NaN fails");
    check(throws_param_error(replace_line(text, "lf.c1", "lf.c1 = inf")), "params Inf fails");
    check(throws_param_error(replace_line(text, "lf.c1", "lf.c1 = 16p")), "params garbled number fails");
    check(throws_param_error(replace_line(text, "lf.c1", "lf.c1 = 1e999")), "params overflow fails");
    check(throws_param_error(text + "lf.c1 = 16e-12\n"), "params duplicate key fails");
    check(throws_param_error(replace_line(text, "ring.f.b3", "ring.f.b3 = 1e8 2e8")), "params short table fails");
    check(throws_param_error(replace_line(text, "cp.iup", "cp.iup = 1e-5")), "params pump trims short fails");
    check(throws_param_error(replace_line(text, "ring.vctrl", "ring.vctrl = 0 0.3 0.15 0.45 0.625 0.8 0.975 1.15 1.4 1.6 1.8")),
          "params unsorted grid fails");
    check(throws_param_error(replace_line(text, "mmd.p", "mmd.p = 2.5")), "params fractional latency fails");
    check(throws_param_error(replace_line(text, "noise.cp", "")), "params partial noise group fails");
    check(throws_param_error(text + "garbage line\n"), "params unparsed line fails");
    check(throws_param_error(replace_line(text, "ring.pole_hz", "")), "params missing ring pole fails");
    check(throws_param_error(replace_line(text, "ring.pole_hz", "ring.pole_hz = 0")), "params zero ring pole fails");
    check(throws_param_error(replace_line(text, "ring.pole_hz", "ring.pole_hz = -3e7")),
          "params negative ring pole fails");

    // one band's table serves a run on preset codes; any other band fails where it is used
    std::string one = text;
    for (int b : {0, 1, 2, 3, 5, 6, 7}) one = replace_line(one, "ring.f.b" + std::to_string(b), "");
    check(!throws_param_error(one), "params one band's table parses");
    std::string none = replace_line(one, "ring.f.b4", "");
    check(throws_param_error(none), "params no band's table fails");
    {
        Params q = params_from_keys(parse_param_text(one, "case"));
        RingTable t(q);
        bool other_fails = false;
        try {
            t.f(3, 0.8);
        } catch (const std::runtime_error&) {
            other_fails = true;
        }
        check(t.has(4) && !t.has(3) && t.f(4, 0.8) == RingTable(p).f(4, 0.8) && other_fails,
              "ring table of one band, and a band without a table fails");
    }

    // two files: a shared key must agree
    {
        std::string dir = cases_dir + "/";
        bool same_ok = true, differ_fails = false;
        try {
            read_params({dir + "model_params.txt", dir + "model_params_extra.txt"});
        } catch (const ParamError&) {
            same_ok = false;
        }
        try {
            read_params({dir + "model_params.txt", dir + "model_params_clash.txt"});
        } catch (const ParamError&) {
            differ_fails = true;
        }
        check(same_ok, "params second file repeating a value is read");
        check(differ_fails, "params second file with another value fails");
    }

    bool missing_file = false;
    try {
        read_params({cases_dir + "/no_such_file.txt"});
    } catch (const ParamError&) {
        missing_file = true;
    }
    check(missing_file, "params missing file fails");
}

// FILTER

void test_filter() {
    const double r1 = 23e3, c1 = 16e-12, c2 = 0.8e-12, i = 20e-6;
    const double ct = c1 + c2, tau = r1 * c1 * c2 / ct;
    double worst = 0;
    for (double t : {0.1e-9, 1e-9, 5e-9, 20e-9, 100e-9}) {
        Trajectory tr = filter_trajectory(r1, c1, c2, 0, 0, i, false, 0, 0);
        double v2 = i * t / ct + i * r1 * (c1 / ct) * (c1 / ct) * (1 - std::exp(-t / tau));
        double v1 = i * t / ct - i * r1 * (c1 / ct) * (c2 / ct) * (1 - std::exp(-t / tau));
        worst = std::max({worst, std::fabs(tr.vctrl(t) - v2) / std::fabs(v2),
                          std::fabs(tr.vc1(t) - v1) / std::max(std::fabs(v1), 1e-12)});
    }
    check(worst < 1e-9, "filter constant current against the analytic step", std::to_string(worst));

    // charge balance: a pulse of current adds I*t to the total charge
    Trajectory tr = filter_trajectory(r1, c1, c2, 0.7, 0.9, -13e-6, false, 0, 0);
    double q = c1 * tr.vc1(3e-9) + c2 * tr.vctrl(3e-9) - (c1 * 0.7 + c2 * 0.9);
    check(std::fabs(q - (-13e-6 * 3e-9)) < 1e-22, "filter charge balance");

    // hold buffer against a fine RK4 integration
    const double rh = 2e3, vt = 1.15;
    double x1 = 0.4, x2 = 0.6, h = 1e-11;
    auto d1 = [&](double a, double b) { return (b - a) / (r1 * c1); };
    auto d2 = [&](double a, double b) { return ((vt - b) / rh - (b - a) / r1) / c2; };
    for (int k = 0; k < 20000; ++k) {
        double k11 = d1(x1, x2), k12 = d2(x1, x2);
        double k21 = d1(x1 + h / 2 * k11, x2 + h / 2 * k12), k22 = d2(x1 + h / 2 * k11, x2 + h / 2 * k12);
        double k31 = d1(x1 + h / 2 * k21, x2 + h / 2 * k22), k32 = d2(x1 + h / 2 * k21, x2 + h / 2 * k22);
        double k41 = d1(x1 + h * k31, x2 + h * k32), k42 = d2(x1 + h * k31, x2 + h * k32);
        x1 += h / 6 * (k11 + 2 * k21 + 2 * k31 + k41);
        x2 += h / 6 * (k12 + 2 * k22 + 2 * k32 + k42);
    }
    Trajectory th = filter_trajectory(r1, c1, c2, 0.4, 0.6, 0, true, rh, vt);
    double e = std::max(std::fabs(th.vc1(200e-9) - x1), std::fabs(th.vctrl(200e-9) - x2));
    check(e < 1e-9, "filter hold buffer against RK4", std::to_string(e));
    check(std::fabs(th.vctrl(1e-3) - vt) < 1e-9, "filter hold settles to the tap");
}

// RING CONTROL PATH

// RK4 of dr/ds = (vctrl(s) - r) / tau against the closed form.
double lag_error(const RingControl& rc, double until) {
    double r = rc.r0, h = 1e-12, worst = 0;
    auto d = [&](double s, double x) { return (rc.tr.vctrl(s) - x) / rc.tau; };
    for (double s = 0; s < until - h / 2; s += h) {
        double k1 = d(s, r), k2 = d(s + h / 2, r + h / 2 * k1), k3 = d(s + h / 2, r + h / 2 * k2);
        double k4 = d(s + h, r + h * k3);
        r += h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
        worst = std::max(worst, std::fabs(rc.at(s + h) - r));
    }
    return worst;
}

void test_ring_control() {
    const double r1 = 23e3, c1 = 16e-12, c2 = 0.8e-12;
    const double tau = ring_lag_tau(30e6);
    check(std::fabs(tau * 2 * 3.14159265358979323846 * 30e6 - 1) < 1e-12, "ring pole's time constant");
    check(ring_lag_tau(std::numeric_limits<double>::infinity()) == 0, "ring pole at infinity has no lag");

    RingControl pump{filter_trajectory(r1, c1, c2, 0.78, 0.8, 20e-6, false, 0, 0), tau, 0.75};
    check(lag_error(pump, 10e-9) < 1e-9, "ring lag behind a pump pulse against RK4",
          std::to_string(lag_error(pump, 10e-9)));
    RingControl hold{filter_trajectory(r1, c1, c2, 0.4, 0.6, 0, true, 2e3, 1.15), tau, 0.65};
    check(lag_error(hold, 10e-9) < 1e-9, "ring lag behind the hold buffer against RK4",
          std::to_string(lag_error(hold, 10e-9)));
    // a filter exponent at -1/tau takes the limiting form
    Trajectory tr = filter_trajectory(r1, c1, c2, 0.78, 0.8, 20e-6, false, 0, 0);
    RingControl equal{tr, -1 / tr.l1, 0.8};
    RingControl near{tr, -1 / tr.l1 * (1 + 1e-5), 0.8};
    check(lag_error(equal, 10e-9) < 1e-9 && std::fabs(equal.at(5e-9) - near.at(5e-9)) < 1e-6,
          "ring lag with a filter exponent at -1/tau");
    RingControl none{tr, 0, 0.3};
    check(none.at(3e-9) == tr.vctrl(3e-9), "no ring lag follows vctrl itself");

    // the linear loop: a pole at infinity is today's loop, one at 20 MHz costs atan(2/20) at 2 MHz
    LinearLoop l;
    l.kvco = 340e6;
    l.r1 = r1;
    l.c1 = c1;
    l.c2 = c2;
    LinearLoop far = l, pole = l;
    far.ring_pole_hz = 1e18;
    pole.ring_pole_hz = 20e6;
    const double pi = 3.14159265358979323846;
    std::complex<double> s(0, 2 * pi * 2e6);
    std::complex<double> today = l.icp * l.kvco * l.z(2e6) / (l.n * s) * std::exp(-s * 0.5 / l.fref);
    check(std::abs(l.open_loop(2e6) / today - 1.0) < 1e-12 && std::abs(far.open_loop(2e6) / today - 1.0) < 1e-9,
          "ring pole at infinity leaves the open loop as it was");
    check(std::fabs(l.phase_margin_deg() - far.phase_margin_deg()) < 1e-6 &&
              std::fabs(l.unity_gain_hz() / far.unity_gain_hz() - 1) < 1e-9,
          "ring pole at infinity leaves bandwidth and phase margin");
    double cost = (std::arg(l.open_loop(2e6)) - std::arg(pole.open_loop(2e6))) * 180 / pi;
    check(std::fabs(cost - std::atan(0.1) * 180 / pi) < 1e-9 && std::fabs(cost - 5.71) < 0.01,
          "ring pole at 20 MHz costs 5.71 deg at 2 MHz", std::to_string(cost));
    check(std::fabs(std::abs(pole.open_loop(2e6)) * std::sqrt(1.01) / std::abs(l.open_loop(2e6)) - 1) < 1e-9,
          "ring pole at 20 MHz costs its gain at 2 MHz");
    check(pole.phase_margin_deg() < l.phase_margin_deg() - 4, "ring pole lowers the phase margin");
}

// OPEN LOOP RING

void test_free_ring() {
    Params p = good_params();
    RingTable table(p);
    for (int band : {0, 4, 7}) {
        for (int hsel : {0, 1, 2}) {
            LogicOutputs o;
            o.band = band;
            o.hold = true;
            o.hsel = hsel;
            o.en = true;
            FixedLogic logic(o);
            Loop loop(p, logic, Reference(p.fref, 1e-9));
            double v = p.cp_hold_v[hsel];
            loop.preset(v, v);
            loop.ring_decimation = 1;
            loop.run_ref_cycles(50);
            double f = 1.0 / measure::ls_period(loop.ring_edges);
            double want = table.f(band, v);
            check(std::fabs(f / want - 1) < 1e-9, "free ring at the table frequency",
                  "band " + std::to_string(band) + " f " + std::to_string(f) + " want " + std::to_string(want));
        }
    }
    // a factor of 2 in the table must show
    LogicOutputs o;
    o.band = 4;
    o.hold = true;
    o.en = true;
    FixedLogic logic(o);
    Loop loop(p, logic, Reference(p.fref, 1e-9));
    loop.preset(0.8, 0.8);
    loop.set_ring_scale(2.0);
    loop.ring_decimation = 1;
    loop.run_ref_cycles(20);
    double f = 1.0 / measure::ls_period(loop.ring_edges);
    check(std::fabs(f / (2 * table.f(4, 0.8)) - 1) < 1e-9, "free ring scales with the table");

    // between grid points the curve stays inside its neighbours
    bool monotone = true;
    for (double v = 0; v < 1.8; v += 0.001)
        if (table.f(3, v + 0.001) < table.f(3, v)) monotone = false;
    check(monotone, "ring table interpolation monotone");
}

// DIVIDER LATENCY

// Fixed codes, with ndiv changed right after one chosen fb edge.
class WordStep : public FixedLogic {
public:
    WordStep(const LogicOutputs& o, long edge, int word) : FixedLogic(o), edge_(edge), word_(word) {}
    void fb(bool level) override {
        if (level && ++edges_ == edge_) codes().ndiv = word_;
    }

private:
    long edge_, edges_ = 0;
    int word_;
};

void test_divider_latency() {
    Params p = good_params();
    RingTable table(p);
    for (int offset : {-1, 0, 1}) {
        LogicOutputs o;
        o.band = 4;
        o.hold = true;
        o.en = true;
        o.ndiv = 12;
        const long edge = 20;
        WordStep logic(o, edge, 17);
        LoopOptions opt;
        opt.p_offset = offset;
        Loop loop(p, logic, Reference(p.fref, 1e-9), opt);
        loop.preset(0.8, 0.8);
        loop.record_fb = true;
        loop.run_ref_cycles(40);
        double period = 1.0 / table.f(4, 0.8);
        // fb_edges[k] is edge k + 1; the cycle from edge m to m + 1 is fb_edges[m] - fb_edges[m - 1]
        auto length = [&](long m) { return std::lround((loop.fb_edges[m] - loop.fb_edges[m - 1]) / period); };
        long p_eff = p.mmd_p + offset;
        check(length(edge + p_eff - 1) == 12 && length(edge + p_eff) == 17,
              "divider counts a new word p fb edges after it is set",
              "p " + std::to_string(p_eff) + ": " + std::to_string(length(edge + p_eff - 1)) + " " +
                  std::to_string(length(edge + p_eff)));
    }
}

// OUTPUT STAGE

// Fixed codes with oen high, and req toggled at one chosen REF edge.
class ReqToggle : public FixedLogic {
public:
    ReqToggle(const LogicOutputs& o, int edge) : FixedLogic(o), edge_(edge) {}
    void clk_ref(bool level) override {
        if (level && ++edges_ == edge_) codes().req = !codes().req;
    }

private:
    int edge_, edges_ = 0;
};

void test_swallow() {
    Params p = good_params();
    RingTable table(p);
    LogicOutputs o;
    o.band = 4;
    o.hold = true;
    o.en = true;
    o.oen = true;
    ReqToggle logic(o, 10);
    Loop loop(p, logic, Reference(p.fref, 1e-9));
    loop.preset(0.8, 0.8);
    std::vector<double> out;
    loop.on_out_edge = [&out](double t) { out.push_back(t); };
    double t_toggle = 0;
    loop.on_ref_edge = [&](const Loop& l) {
        if (l.ref_cycles() == 10) t_toggle = l.time();
    };
    loop.run_ref_cycles(20);
    double period = 1.0 / table.f(4, 0.8);
    long gaps = 0, others = 0;
    double gap_at = 0;
    for (size_t k = 1; k < out.size(); ++k) {
        double d = (out[k] - out[k - 1]) / period;
        if (std::fabs(d - 2) < 1e-6) {
            ++gaps;
            gap_at = out[k - 1];
        } else if (std::fabs(d - 1) > 1e-6) {
            ++others;
        }
    }
    check(others == 0, "OUT follows the ring, a swallow removing exactly one edge");
    check(gaps == 1 && loop.swallows() == 1, "one toggle, one swallow");
    // the swallowed edge is the third ring edge after the toggle
    double edges_before = (gap_at - p.out_delay_s - t_toggle) / period;
    check(edges_before > 1 && edges_before <= 2 + 1e-9, "swallow latency of three ring edges",
          std::to_string(edges_before));

    // no swallow while oen is low
    o.oen = false;
    ReqToggle quiet(o, 10);
    Loop loop2(p, quiet, Reference(p.fref, 1e-9));
    loop2.preset(0.8, 0.8);
    loop2.run_ref_cycles(20);
    check(loop2.swallows() == 0, "toggle dropped while oen is low");

    // without out.delay_s a run parses, and fails once it asks for OUT edges
    Params q = params_from_keys(parse_param_text(replace_line(read_text(cases_dir + "/model_params.txt"),
                                                              "out.delay_s", ""), "case"));
    check(!q.has_out && p.has_out, "params without out.delay_s parse");
    o.oen = true;
    ReqToggle plain(o, 10);
    Loop loop3(q, plain, Reference(q.fref, 1e-9));
    loop3.preset(0.8, 0.8);
    loop3.run_ref_cycles(20);
    ReqToggle edges(o, 10);
    Loop loop4(q, edges, Reference(q.fref, 1e-9));
    loop4.preset(0.8, 0.8);
    loop4.on_out_edge = [](double) {};
    bool threw = false;
    try {
        loop4.run_ref_cycles(20);
    } catch (const std::runtime_error&) {
        threw = true;
    }
    check(threw, "OUT edges without out.delay_s fail");
    check(loop3.swallows() == 1, "a run without OUT edges needs no out.delay_s", std::to_string(loop3.swallows()));
}

// REFERENCE

void test_reference() {
    Reference r(50e6, 11e-9);
    r.phase_step(0.8e-6, 1e-9);
    r.frequency_step(1.6e-6, 1e-3);
    std::vector<double> e;
    for (int k = 0; k < 140; ++k) {
        e.push_back(r.next());
        r.advance();
    }
    bool ok = true;
    for (size_t k = 0; k < e.size(); ++k) {
        double nominal = 11e-9 + 20e-9 * k;
        if (nominal < 0.8e-6 && std::fabs(e[k] - nominal) > 1e-15) ok = false;
        if (nominal >= 0.8e-6 && nominal < 1.6e-6 && std::fabs(e[k] - nominal - 1e-9) > 1e-15) ok = false;
    }
    check(ok, "reference phase step delays every later edge by 1 ns");
    double spacing = e[130] - e[129];
    check(std::fabs(spacing * 50.05e6 - 1) < 1e-9, "reference period after the frequency step");
}

// CLOSED LOOP

struct LockedLoop {
    Params p;
    LogicOutputs codes;
    double vlock;
};

double lock_voltage(const Params& p, int band, double f) {
    RingTable t(p);
    double lo = 0.3, hi = 1.4;
    for (int i = 0; i < 80; ++i) {
        double m = 0.5 * (lo + hi);
        if (t.f(band, m) < f) lo = m; else hi = m;
    }
    return 0.5 * (lo + hi);
}

// Linear step response of the fb phase to a reference phase step, continuous time with delay
double linear_step(const LinearLoop& l, double t) {
    const double pi = 3.14159265358979323846;
    double sum = 0, df = 2e3;
    for (double f = df / 2; f < 400e6; f += df) {
        std::complex<double> g = l.open_loop(f);
        double h = std::real(g / (1.0 + g));
        sum += h * std::sin(2 * pi * f * t) / f * df;
    }
    return 2 / pi * sum;
}

void test_closed_loop() {
    Params p = good_params();
    p.cp_leak = 0;
    for (int k = 0; k < kTrims; ++k) p.cp_idn[k] = p.cp_iup[k];
    p.cp_idn_v = p.cp_iup_v;
    const int band = 4, n = 12;
    const double carrier = n * p.fref;
    double v = lock_voltage(p, band, carrier);

    LogicOutputs o;
    o.band = band;
    o.trim = 5;
    o.hold = false;
    o.en = true;
    o.ndiv = n;
    FixedLogic logic(o);
    const double first_fb = 10e-9, step_at = 2e-6, step = 1e-9;
    Reference ref(p.fref, first_fb);
    ref.phase_step(step_at, step);
    Loop loop(p, logic, ref);
    loop.preset(v, v);
    RingTable ring(p);
    loop.preset_phase(n - ring.f(band, v) * (first_fb - p.mmd_delay_s - p.pfd_reset_s), n);
    loop.record_ref = loop.record_fb = true;
    loop.run_ref_cycles(300);

    size_t m = std::min(loop.ref_edges.size(), loop.fb_edges.size());
    double base = loop.fb_edges[90] - loop.ref_edges[90];
    LinearLoop l;
    l.icp = p.cp_iup[5];
    l.kvco = ring.dfdv(band, v);
    l.n = n;
    l.fref = p.fref;
    l.r1 = p.lf_r1;
    l.c1 = p.lf_c1;
    l.c2 = p.lf_c2;
    l.ring_pole_hz = p.ring_pole_hz;
    double worst = 0;
    double model_peak = 0, linear_peak = 0;
    for (size_t k = 0; k < m; ++k) {
        double tr = loop.ref_edges[k];
        if (tr < step_at) continue;
        double err = loop.fb_edges[k] - loop.ref_edges[k] - base;  // -step (1 - y)
        double y_model = 1 + err / step;
        double y_linear = linear_step(l, tr - step_at);
        worst = std::max(worst, std::fabs(y_model - y_linear));
        model_peak = std::max(model_peak, y_model);
        linear_peak = std::max(linear_peak, y_linear);
    }
    check(worst < 0.1, "closed loop phase step against the linear loop", "worst " + std::to_string(worst));
    check(std::fabs(model_peak - linear_peak) < 0.05, "closed loop overshoot against the linear loop",
          std::to_string(model_peak) + " " + std::to_string(linear_peak));
    check(model_peak > 1.05, "closed loop step response overshoots");

    // a reference frequency step settles to the new ratio (type II: no frequency error)
    Reference fstep(p.fref, first_fb);
    fstep.frequency_step(1e-6, 1e-3);
    LogicOutputs o2 = o;
    FixedLogic logic2(o2);
    Loop loop2(p, logic2, fstep);
    loop2.preset(v, v);
    loop2.preset_phase(n - ring.f(band, v) * (first_fb - p.mmd_delay_s - p.pfd_reset_s), n);
    loop2.ring_decimation = n;
    loop2.run_ref_cycles(400);
    double err = measure::freq_error_ppm(loop2.ring_edges, 6e-6, 8e-6, p.fref * 1.001);
    check(std::fabs(err) < 1.0, "closed loop follows a frequency step", std::to_string(err) + " ppm");
    // every ring edge is recorded, including those that end a divider cycle
    loop2.ring_decimation = 1;
    loop2.ring_edges.clear();
    loop2.run_ref_cycles(50);
    double err_all = measure::freq_error_ppm(loop2.ring_edges, loop2.time() - 0.9e-6, loop2.time(), carrier * 1.001);
    check(std::fabs(err_all) < 1.0, "closed loop ring edges all recorded", std::to_string(err_all) + " ppm");
    double v_expect = lock_voltage(p, band, carrier * 1.001);
    check(std::fabs(loop2.vctrl() - v_expect) < 2e-3, "closed loop control voltage after the frequency step");

    // the linear loop itself: bandwidth from the plan's hand formula
    l.ring_pole_hz = std::numeric_limits<double>::infinity();
    LinearLoop plain = l;
    plain.fref = 1e15;  // no sampling delay
    double fc = plain.unity_gain_hz();
    const double pi = 3.14159265358979323846;
    double w = 2 * pi * fc;
    double tz = p.lf_r1 * p.lf_c1, tp = tz * p.lf_c2 / (p.lf_c1 + p.lf_c2);
    double mag = l.icp * l.kvco / (n * w * w * (p.lf_c1 + p.lf_c2)) * std::sqrt((1 + w * w * tz * tz) / (1 + w * w * tp * tp));
    check(std::fabs(mag - 1) < 1e-6, "linear loop unity gain");
    double pm = (std::atan(w * tz) - std::atan(w * tp)) * 180 / pi;
    check(std::fabs(plain.phase_margin_deg() - pm) < 1e-6, "linear loop phase margin without delay");
    check(std::fabs(plain.phase_margin_deg() - l.phase_margin_deg() - fc * 0.5 / p.fref * 360) < 0.5,
          "linear loop sampling delay costs its phase");
}

// NOISE BUDGET

void test_noise() {
    Params p = good_params();
    LinearLoop l;
    l.icp = 20e-6;
    l.kvco = 340e6;
    l.n = 12;
    l.r1 = p.lf_r1;
    l.c1 = p.lf_c1;
    l.c2 = p.lf_c2;
    NoiseBudget nb = noise_budget(p, l, p.noise_op[2], true);
    // far above the bandwidth the ring noise passes unchanged; far below it is suppressed
    const auto& ring = nb.l_dbc.at("ring_stages");
    double at_20m = ring.back();
    check(std::fabs(at_20m - (-100 - 20 * std::log10(25.0))) < 1.0, "ring noise passes above the bandwidth",
          std::to_string(at_20m));
    check(ring.front() < -50 - 20, "ring noise suppressed below the bandwidth", std::to_string(ring.front()));
    check(nb.l_dbc.count("mash") && nb.l_dbc.count("cp") && nb.l_dbc.count("r1"), "noise budget has every source");

    Params bad = p;
    bad.has_noise = false;
    bool threw = false;
    try {
        noise_budget(bad, l, 600e6, false);
    } catch (const std::invalid_argument&) {
        threw = true;
    }
    check(threw, "noise budget without noise keys fails");
}

}  // namespace

int main(int argc, char** argv) {
    cases_dir = argc > 1 ? argv[1] : "tests/cases";
    const std::pair<const char*, void (*)()> groups[] = {
        {"params", test_params},         {"filter", test_filter},
        {"free ring", test_free_ring},   {"divider latency", test_divider_latency},
        {"swallow", test_swallow},       {"reference", test_reference},
        {"closed loop", test_closed_loop}, {"noise", test_noise},
        {"ring control", test_ring_control}};
    for (const auto& g : groups) {
        try {
            g.second();
        } catch (const std::exception& e) {
            check(false, std::string(g.first) + " raised", e.what());
        }
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
