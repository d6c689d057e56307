#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "linear.hpp"
#include "logic_ctrl.hpp"
#include "loop.hpp"
#include "measure.hpp"
#include "params.hpp"

using namespace urbel;

namespace {

// REGISTERS
constexpr int kCtrl = 0, kCarrier = 1, kSpread = 2, kLagk = 3, kStatus = 4;
constexpr uint32_t kRun = 1, kSpreadOn = 2, kDssc = 4, kInteger = 8;
constexpr uint32_t kStateHold = 1;

// RUN LENGTHS, REF cycles
constexpr long kResetCycles = 4;
constexpr long kStartCycles = 4000;    // first calibration and lock, 80 us
constexpr long kHopCycles = 4000;      // each hop, 80 us
constexpr long kLockWaitCycles = 5000; // spread runs: start-up bound
constexpr long kSpreadSettleCycles = 1500;
constexpr int kRingDecimation = 1;     // hop settling reads every ring edge

struct PresetCodes {
    double carrier;
    int band, trim;
};

struct Options {
    std::vector<std::string> params;
    double carrier = 600e6;
    double spread_pct = 7;
    double fmod = 50e3;
    bool dssc = true;
    std::string scenario = "figures";
    std::string out_dir = ".";
    int p_offset = 0;
    double ref_start = 11e-9;  // agree: the first regular REF edge, 1 ns after an fb edge
    // agree stimulus as the agree deck sets it: phase step (s) and frequency step (relative) with
    // their times, and the end of the run (s)
    double phase_at = 0, phase_step = 0, freq_at = 0, freq_step = 0, end = 0;
    int band = -1, trim = -1;  // agree: preset codes in place of the logic's calibration
    std::vector<PresetCodes> codes;  // jitter: the same, one a carrier
};

[[noreturn]] void usage(const std::string& why) {
    std::cerr << "urbel_model: " << why << "\n"
              << "usage: urbel_model --params FILE [--params FILE] --carrier HZ --spread PCT --fmod HZ"
                 " --dssc on|off [--scenario figures|jitter|mtie|sweep|agree|logic] [--out DIR] [--p-offset K]"
                 " [--ref-start S] [--phase-at S --phase-step S --freq-at S --freq-step REL --end S]"
                 " [--band B --trim T] [--codes HZ:BAND:TRIM ...]\n";
    std::exit(2);
}

double number_arg(const std::string& flag, const char* text) {
    char* end = nullptr;
    double v = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(v)) usage("bad number for " + flag + ": " + text);
    return v;
}

PresetCodes codes_arg(const char* text) {
    std::string s = text;
    size_t first = s.find(':'), second = first == std::string::npos ? first : s.find(':', first + 1);
    if (second == std::string::npos || s.find(':', second + 1) != std::string::npos)
        usage(std::string("--codes takes HZ:BAND:TRIM, not ") + text);
    PresetCodes c;
    c.carrier = number_arg("--codes", s.substr(0, first).c_str());
    double band = number_arg("--codes", s.substr(first + 1, second - first - 1).c_str());
    double trim = number_arg("--codes", s.substr(second + 1).c_str());
    if (band != std::floor(band) || band < 0 || band > kBands - 1 || trim != std::floor(trim) || trim < 0 ||
        trim > kTrims - 1)
        usage(std::string("--codes: band or trim out of range in ") + text);
    c.band = static_cast<int>(band);
    c.trim = static_cast<int>(trim);
    return c;
}

Options parse_args(int argc, char** argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        if (i + 1 >= argc) usage("missing value after " + a);
        const char* v = argv[++i];
        if (a == "--params") o.params.push_back(v);
        else if (a == "--carrier") o.carrier = number_arg(a, v);
        else if (a == "--spread") o.spread_pct = number_arg(a, v);
        else if (a == "--fmod") o.fmod = number_arg(a, v);
        else if (a == "--dssc") {
            if (!std::strcmp(v, "on")) o.dssc = true;
            else if (!std::strcmp(v, "off")) o.dssc = false;
            else usage("--dssc takes on or off");
        } else if (a == "--scenario") o.scenario = v;
        else if (a == "--out") o.out_dir = v;
        else if (a == "--p-offset") {
            double k = number_arg(a, v);
            if (k != std::floor(k) || std::fabs(k) > 4) usage("--p-offset takes an integer from -4 to 4");
            o.p_offset = static_cast<int>(k);
        }
        else if (a == "--ref-start") {
            o.ref_start = number_arg(a, v);
            if (o.ref_start < 2e-9 || o.ref_start > 100e-9) usage("--ref-start outside 2-100 ns");
        }
        else if (a == "--phase-at") o.phase_at = number_arg(a, v);
        else if (a == "--phase-step") o.phase_step = number_arg(a, v);
        else if (a == "--freq-at") o.freq_at = number_arg(a, v);
        else if (a == "--freq-step") o.freq_step = number_arg(a, v);
        else if (a == "--end") o.end = number_arg(a, v);
        else if (a == "--band" || a == "--trim") {
            double k = number_arg(a, v);
            if (k != std::floor(k) || k < 0 || k > (a == "--band" ? kBands - 1 : kTrims - 1)) usage(a + " out of range");
            (a == "--band" ? o.band : o.trim) = static_cast<int>(k);
        }
        else if (a == "--codes") o.codes.push_back(codes_arg(v));
        else usage("unknown option " + a);
    }
    if (o.scenario == "agree" &&
        !(o.phase_at > 0 && o.freq_at > o.phase_at && o.end > o.freq_at && o.end <= 10e-6 &&
          o.phase_step != 0 && std::fabs(o.phase_step) < 10e-9 && o.freq_step != 0 &&
          std::fabs(o.freq_step) < 0.01))
        usage("agree takes --phase-at < --freq-at < --end (at most 10 us), a phase step under "
              "10 ns and a frequency step under 1 %");
    if ((o.band < 0) != (o.trim < 0)) usage("--band and --trim go together");
    if (o.params.empty()) usage("--params is required");
    if (o.carrier < 380e6 || o.carrier > 700e6) usage("carrier outside 380-700 MHz");
    if (o.spread_pct < 0 || o.spread_pct > 7) usage("spread outside 0-7 %");
    if (o.fmod <= 0) usage("fmod must be positive");
    return o;
}

void figure(const std::string& name, double value) {
    if (!std::isfinite(value)) throw std::runtime_error("figure " + name + " is not finite");
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

uint32_t carrier_word(double carrier, double fref) {
    return static_cast<uint32_t>(std::llround(carrier / fref * 16777216.0));
}

// A loop around the Verilated logic, out of reset and configured.
struct Session {
    std::unique_ptr<Logic> logic;
    std::unique_ptr<Loop> loop;
    std::vector<std::pair<double, bool>> lock_trace;  // (time, lock) at each change
    long lol_rises = 0;
    bool last_lol = false;

    Session(const Params& p, const LoopOptions& lo) : logic(make_ctrl_logic()) {
        loop = std::make_unique<Loop>(p, *logic, Reference(p.fref, 1e-9), lo);
        loop->on_ref_edge = [this](const Loop& l) {
            bool lock = l.out().lock;
            if (lock_trace.empty() || lock_trace.back().second != lock) lock_trace.push_back({l.time(), lock});
            if (l.out().lol && !last_lol) ++lol_rises;
            last_lol = l.out().lol;
        };
        logic->reset(true);
        loop->run_ref_cycles(kResetCycles);
        logic->reset(false);
        loop->run_ref_cycles(kResetCycles);  // the REF domain leaves reset through two flops
    }

    void configure(double carrier, double fref, double spread_pct, double fmod, uint32_t ctrl) {
        uint32_t depth = static_cast<uint32_t>(std::lround(spread_pct * 100));
        uint32_t half = static_cast<uint32_t>(std::lround(fref / (2 * fmod)));
        loop->write(kCarrier, carrier_word(carrier, fref));
        loop->write(kSpread, depth | (half << 16));
        loop->write(kCtrl, ctrl);
        loop->run_ref_cycles(4);
        if (loop->out().cfg_err) throw std::runtime_error("the logic refused the configuration (cfg_err)");
    }

    // Runs until lock and oen, at most `limit` REF cycles; false if they never came.
    bool run_to_lock(long limit) {
        for (long n = 0; n < limit; n += 10) {
            loop->run_ref_cycles(10);
            if (loop->out().lock && loop->out().oen) return true;
        }
        return false;
    }

    uint32_t read(int addr) {
        logic->bus(addr, 0, false);
        loop->run_ref_cycles(2);
        return logic->rdata();
    }

    // Runs until the sequencer has left its bias settle, at most `limit` REF cycles; the cycles
    // taken.
    long run_past_settle(long limit) {
        long n = 0;
        for (; n < limit; n += 2)
            if (((read(kStatus) >> 12) & 0xf) > kStateHold) break;
        return n;
    }

    // Time after `since` from which lock stays asserted to the end; negative if it does not,
    // or if it never fell after `since`.
    double lock_from(double since) const {
        if (lock_trace.empty() || !lock_trace.back().second) return -1;
        double t = lock_trace.back().first;
        return t > since ? t - since : -1;
    }
};

LinearLoop linear_at(const Params& p, const RingTable& ring, const LogicOutputs& o, double vctrl,
                     double n) {
    LinearLoop l;
    l.fref = p.fref;
    l.n = n;
    l.r1 = p.lf_r1;
    l.c1 = p.lf_c1;
    l.c2 = p.lf_c2;
    l.ring_pole_hz = p.ring_pole_hz;
    l.kvco = ring.dfdv(o.band, vctrl);
    auto comp = [](const std::vector<double>& x, const std::vector<double>& y, double v) {
        auto at = [&](double u) {
            if (u <= x.front()) return y.front();
            if (u >= x.back()) return y.back();
            size_t k = std::upper_bound(x.begin(), x.end(), u) - x.begin() - 1;
            return y[k] + (u - x[k]) / (x[k + 1] - x[k]) * (y[k + 1] - y[k]);
        };
        return at(v) / at(0.8);
    };
    l.icp = 0.5 * (p.cp_iup[o.trim] * comp(p.cp_vgrid, p.cp_iup_v, vctrl) +
                   p.cp_idn[o.trim] * comp(p.cp_vgrid, p.cp_idn_v, vctrl));
    return l;
}

// The C1 voltage is the operating point; vctrl carries the pump's ripple on C2.
struct LockedPoint {
    double carrier;
    LogicOutputs codes;
    double vctrl, vc1;
};

std::string mhz(double f) { return std::to_string(f / 1e6).substr(0, 7) + " MHz"; }

// HOPS

// The carriers of the integer jitter figure (the worst of them is the row's) and of the
// fractional one.
const double kIntegerCarriers[] = {400e6, 600e6, 700e6};

double fractional_carrier(const Options& o) { return std::min(700e6, o.carrier * 1.035); }

// Both ends of the range, then a ladder of 8 % steps (about half a band step, so most steps
// cross a band edge), then the carriers of the other figures.
std::vector<double> hop_set(const Options& o) {
    std::vector<double> set = {380e6, 700e6, 380e6};
    for (double f = 380e6 * 1.08; f < 700e6; f *= 1.08) set.push_back(std::round(f / 1e5) * 1e5);
    std::vector<double> others(std::begin(kIntegerCarriers), std::end(kIntegerCarriers));
    for (double f : {o.carrier, fractional_carrier(o), o.carrier}) others.push_back(f);
    for (double f : others)
        if (std::fabs(f - set.back()) > 1.0) set.push_back(f);
    return set;
}

void hop_figures(const Params& p, const Options& o, const LoopOptions& lo, std::vector<LockedPoint>& points) {
    std::vector<double> carriers = hop_set(o);

    Session s(p, lo);
    s.loop->ring_decimation = kRingDecimation;
    s.configure(carriers[0], p.fref, 0, o.fmod, kRun);
    s.loop->run_ref_cycles(kStartCycles);
    if (!s.loop->out().lock) throw std::runtime_error("no lock at the first carrier of the hop set");
    points.push_back({carriers[0], s.loop->out(), s.loop->vctrl(), s.loop->vc1()});

    double worst_settle = 0, worst_lock = 0;
    int band_changes = 0;
    for (size_t i = 1; i < carriers.size(); ++i) {
        int band_before = s.loop->out().band;
        double target = carriers[i];
        s.loop->ring_edges.clear();
        double t_write = s.loop->time();
        s.loop->write(kCarrier, carrier_word(target, p.fref));
        s.loop->run_ref_cycles(kHopCycles);
        const auto& out = s.loop->out();
        std::vector<double> edges;
        for (double t : s.loop->ring_edges)
            if (t >= t_write) edges.push_back(t);
        double settle;
        try {
            settle = measure::settle_time(edges, t_write, target / kRingDecimation, 5e-6, 10.0);
        } catch (const std::domain_error&) {
            std::cerr << "hop to " << target / 1e6 << " MHz: not within 10 ppm at the end of the run\n";
            settle = kHopCycles / p.fref;
        }
        double lock = s.lock_from(t_write);
        if (lock < 0) {
            std::cerr << "hop to " << target / 1e6 << " MHz: lock did not fall and rise again by the end of the run\n";
            lock = kHopCycles / p.fref;
        }
        double f_end = measure::freq_error_ppm(edges, s.loop->time() - 5e-6, s.loop->time(), target / kRingDecimation);
        std::cerr << "hop " << carriers[i - 1] / 1e6 << " -> " << target / 1e6 << " MHz: end error " << f_end
                  << " ppm, band " << out.band << " trim " << out.trim << " vc1 " << s.loop->vc1()
                  << " V, settle " << settle * 1e6 << " us, lock " << lock * 1e6 << " us\n";
        if (out.band != band_before) ++band_changes;
        worst_settle = std::max(worst_settle, settle);
        worst_lock = std::max(worst_lock, lock);
        points.push_back({target, out, s.loop->vctrl(), s.loop->vc1()});
    }
    if (band_changes < 3) throw std::runtime_error("the hop set crossed fewer than 3 band edges");
    figure("hop_settle_us", worst_settle * 1e6);
    figure("hop_lock_us", worst_lock * 1e6);
}

void loop_figures(const Params& p, const std::vector<LockedPoint>& points) {
    if (points.empty()) throw std::runtime_error("no locked carrier from the hops");
    RingTable ring(p);
    double pm_worst = 1e9, bw_min = 1e30, bw_max = 0;
    for (const auto& pt : points) {
        LinearLoop l = linear_at(p, ring, pt.codes, pt.vc1, pt.carrier / p.fref);
        double bw = l.unity_gain_hz(), pm = l.phase_margin_deg();
        std::cerr << "loop at " << pt.carrier / 1e6 << " MHz: band " << pt.codes.band << " trim " << pt.codes.trim
                  << " Icp " << l.icp * 1e6 << " uA Kvco " << l.kvco / 1e6 << " MHz/V, bandwidth " << bw / 1e6
                  << " MHz, margin " << pm << " deg\n";
        bw_min = std::min(bw_min, bw);
        bw_max = std::max(bw_max, bw);
        pm_worst = std::min(pm_worst, pm);
    }
    // the bandwidth row is a window, so the figure is the one farther from its centre
    double bw = std::fabs(std::log(bw_min / 2e6)) > std::fabs(std::log(bw_max / 2e6)) ? bw_min : bw_max;
    figure("bandwidth_mhz", bw / 1e6);
    figure("bandwidth_min_mhz", bw_min / 1e6);
    figure("bandwidth_max_mhz", bw_max / 1e6);
    figure("phase_margin_deg", pm_worst);
}

// JITTER

std::vector<double> jitter_carriers(const Options& o) {
    std::vector<double> carriers(std::begin(kIntegerCarriers), std::end(kIntegerCarriers));
    carriers.push_back(fractional_carrier(o));
    return carriers;
}

// A fractional carrier settles at the integer ratio below it, from a reference scaled so that
// the ring runs at the carrier. The C1 voltage follows the ring's frequency; the MASH's dither
// would move it by under 0.5 mV.
LockedPoint lock_on_codes(const Params& p, const PresetCodes& c, const LoopOptions& lo) {
    int n = static_cast<int>(std::floor(c.carrier / p.fref + 1e-9));
    Params scaled = p;
    scaled.fref = c.carrier / n;
    FixedLock lock = settle_on_codes(scaled, c.band, c.trim, n, kLockWaitCycles, lo);
    return {c.carrier, lock.codes, lock.vctrl, lock.vc1};
}

// Calibration and lock by the logic from reset, as the hop run reaches each carrier.
LockedPoint lock_by_logic(const Params& p, const Options& o, const LoopOptions& lo, double carrier) {
    Session s(p, lo);
    s.configure(carrier, p.fref, 0, o.fmod, kRun);
    s.loop->run_ref_cycles(kStartCycles);
    if (!s.loop->out().lock) throw std::runtime_error("jitter: no lock at " + mhz(carrier));
    return {carrier, s.loop->out(), s.loop->vctrl(), s.loop->vc1()};
}

std::vector<LockedPoint> jitter_locks(const Params& p, const Options& o, const LoopOptions& lo) {
    std::vector<LockedPoint> points;
    for (double carrier : jitter_carriers(o)) {
        const PresetCodes* c = nullptr;
        for (const auto& q : o.codes)
            if (std::fabs(q.carrier - carrier) < 1.0) c = &q;
        if (!o.codes.empty() && !c) throw std::runtime_error("jitter: no --codes for " + mhz(carrier));
        points.push_back(c ? lock_on_codes(p, *c, lo) : lock_by_logic(p, o, lo, carrier));
        const LockedPoint& pt = points.back();
        std::cerr << "jitter lock at " << carrier / 1e6 << " MHz (" << (c ? "preset codes" : "calibrated")
                  << "): band " << pt.codes.band << " trim " << pt.codes.trim << " vctrl " << pt.vctrl
                  << " V, vc1 " << pt.vc1 << " V\n";
    }
    return points;
}

void jitter_figures(const Params& p, const Options& o, const std::vector<LockedPoint>& points) {
    if (!p.has_noise) throw std::runtime_error("jitter: the parameter file has no noise.* keys");
    RingTable ring(p);
    struct Result {
        double total = 0;
        std::vector<std::pair<std::string, double>> parts;
    };
    auto estimate = [&](const char* name, double carrier, bool fractional) {
        const LockedPoint* pt = nullptr;
        for (const auto& q : points)
            if (std::fabs(q.carrier - carrier) < 1.0) pt = &q;
        if (!pt) throw std::runtime_error(std::string(name) + ": no locked point at " + mhz(carrier));
        LinearLoop l = linear_at(p, ring, pt->codes, pt->vc1, carrier / p.fref);
        NoiseBudget nb = noise_budget(p, l, carrier, fractional);
        Result r;
        for (const auto& src : nb.l_dbc) {
            double j = measure::integrated_jitter(nb.f, src.second, carrier);
            r.total += j * j;
            r.parts.push_back({src.first, j});
        }
        r.total = std::sqrt(r.total);
        return r;
    };
    auto report = [](const std::string& name, const Result& r) {
        figure(name + "_ps", r.total * 1e12);
        for (const auto& part : r.parts) figure(name + "_" + part.first + "_ps", part.second * 1e12);
    };

    // integer mode: each carrier, then the worst with its parts
    Result worst;
    double worst_carrier = 0;
    for (double carrier : kIntegerCarriers) {
        Result r = estimate("jitter_int", carrier, false);
        figure("jitter_int_" + std::to_string(std::lround(carrier / 1e6)) + "mhz_ps", r.total * 1e12);
        if (r.total > worst.total) {
            worst = r;
            worst_carrier = carrier;
        }
    }
    figure("jitter_int_carrier_mhz", worst_carrier / 1e6);
    report("jitter_int", worst);
    report("jitter_frac", estimate("jitter_frac", fractional_carrier(o), true));
}

// MTIE AND SPECTRUM

struct SpreadRun {
    std::vector<double> out_edges;
    long swallows = 0;
};

SpreadRun spread_run(const Params& p, const Options& o, const LoopOptions& lo, bool spread, bool dssc,
                     bool lag, bool dither, long record_cycles) {
    Session s(p, lo);
    uint32_t ctrl = kRun | (spread ? kSpreadOn : 0) | (dssc ? kDssc : 0);
    if (!lag) s.loop->write(kLagk, 0);
    s.configure(o.carrier, p.fref, spread ? o.spread_pct : 0, o.fmod, ctrl);
    if (!s.run_to_lock(kLockWaitCycles)) throw std::runtime_error("spread run: no lock and oen");
    s.loop->run_ref_cycles(kSpreadSettleCycles);
    if (!dither) {
        int latency = s.loop->modulator_latency(1000);
        std::cerr << "dither off: the divider counts the modulator's word, " << latency << " fb cycles late\n";
        s.loop->use_exact_divider(latency);
        s.loop->run_ref_cycles(kSpreadSettleCycles);
    }
    SpreadRun r;
    r.out_edges.reserve(static_cast<size_t>(record_cycles * (o.carrier / p.fref) * 1.1));
    s.loop->on_out_edge = [&r](double t) { r.out_edges.push_back(t); };
    long before = s.loop->swallows();
    s.loop->run_ref_cycles(record_cycles);
    r.swallows = s.loop->swallows() - before;
    if (spread && dssc && r.swallows == 0)
        throw std::runtime_error("spread run: the spread did not start (no swallow in the record)");
    if (s.lol_rises) std::cerr << "spread run: loss of lock seen " << s.lol_rises << " times\n";
    return r;
}

double mtie_of(const SpreadRun& r, double carrier) {
    return measure::tie_pp(measure::tie(r.out_edges, r.out_edges.front(), carrier));
}

void mtie_figures(const Params& p, const Options& o, const LoopOptions& lo, bool spectrum) {
    long periods = 5;
    long record = std::lround(periods * p.fref / o.fmod);
    SpreadRun on = spread_run(p, o, lo, true, o.dssc, true, true, record);
    std::cerr << "spread run: " << on.out_edges.size() << " OUT edges, " << on.swallows << " swallows\n";
    figure("mtie_ns", mtie_of(on, o.carrier) * 1e9);
    {
        SpreadRun nolag = spread_run(p, o, lo, true, o.dssc, false, true, record);
        figure("mtie_nolag_ns", mtie_of(nolag, o.carrier) * 1e9);
    }
    {
        SpreadRun nodither = spread_run(p, o, lo, true, o.dssc, true, false, record);
        figure("mtie_nodither_ns", mtie_of(nodither, o.carrier) * 1e9);
    }
    if (spectrum) {
        SpreadRun off = spread_run(p, o, lo, false, false, true, true, record);
        measure::PeakDrop drop = measure::peak_drop(on.out_edges, off.out_edges, 100e3, o.carrier, o.spread_pct / 100);
        figure("peak_drop_db", drop.average_db);
        figure("peak_drop_peak_db", drop.peak_db);
    }
}

// SWEEP AGAINST CARRIER

// MTIE and peak drop at 7 %, 50 kHz with DSSC on, and integer-mode jitter with spread off,
// against carrier, as a Markdown record on stdout.
void sweep(const Params& p, const Options& o, const LoopOptions& lo) {
    const double spread_carriers[] = {380e6, 450e6, 600e6, 700e6};
    const double spread_pct = 7, fmod = 50e3, decision = 1.4e-9;

    struct SpreadRow {
        double carrier, mtie, floor, drop_average, drop_peak;
        long swallows;
    };
    std::vector<SpreadRow> spread_rows;
    for (double fc : spread_carriers) {
        Options at = o;
        at.carrier = fc;
        at.spread_pct = spread_pct;
        at.fmod = fmod;
        at.dssc = true;
        long record = std::lround(5 * p.fref / fmod);
        SpreadRun on = spread_run(p, at, lo, true, true, true, true, record);
        SpreadRun off = spread_run(p, at, lo, false, false, true, true, record);
        measure::PeakDrop drop = measure::peak_drop(on.out_edges, off.out_edges, 100e3, fc, spread_pct / 100);
        SpreadRow row{fc, mtie_of(on, fc), 1 / fc + decision, drop.average_db, drop.peak_db, on.swallows};
        std::cerr << "sweep " << mhz(fc) << ": MTIE " << row.mtie * 1e9 << " ns, peak drop " << row.drop_average
                  << " dB (peak detector " << row.drop_peak << " dB), " << row.swallows << " swallows\n";
        spread_rows.push_back(row);
    }

    struct JitterRow {
        double carrier;
        LogicOutputs codes;
        double total;
    };
    std::vector<JitterRow> jitter_rows;
    if (!p.has_noise) throw std::runtime_error("sweep: the parameter file has no noise.* keys");
    RingTable ring(p);
    for (double fc : kIntegerCarriers) {
        Session s(p, lo);
        s.configure(fc, p.fref, 0, fmod, kRun | kInteger);
        if (!s.run_to_lock(kStartCycles)) throw std::runtime_error("sweep: no integer lock at " + mhz(fc));
        s.loop->run_ref_cycles(500);
        LinearLoop l = linear_at(p, ring, s.loop->out(), s.loop->vc1(), fc / p.fref);
        NoiseBudget nb = noise_budget(p, l, fc, false);
        double total = 0;
        for (const auto& src : nb.l_dbc) {
            double j = measure::integrated_jitter(nb.f, src.second, fc);
            total += j * j;
        }
        jitter_rows.push_back({fc, s.loop->out(), std::sqrt(total)});
        std::cerr << "sweep " << mhz(fc) << " integer: jitter " << std::sqrt(total) * 1e12 << " ps\n";
    }

    std::string corner = p.corner.empty() ? "tt" : p.corner;
    std::printf("Generated by `make sweep` (the loop model's sweep scenario with the typical parameters "
                "in model/params_tt.txt); do not edit.\n\n");
    std::printf("# MTIE, peak drop and jitter against carrier\n\n");
    std::printf("These figures come from the loop model at the %s corner, with the block fits of the "
                "committed typical parameters. They are model figures, not transistor runs. The spread "
                "runs use a 7 %% up-spread triangle at 50 kHz with DSSC on, and each record holds five "
                "triangle periods of OUT edges after lock. The peak drop is taken at 100 kHz RBW "
                "against a run with spread and DSSC off at the same carrier, searched from f_c (1 - d) "
                "to f_c (1 + 2d). The average detector is the row's figure and the peak detector is "
                "printed beside it. The MTIE floor is one carrier period plus the 1.4 ns that TIE "
                "grows by in one decision.\n\n",
                corner.c_str());
    std::printf("| carrier (MHz) | MTIE (ns) | floor T_c + 1.4 ns (ns) | peak drop, average (dB) "
                "| peak drop, peak detector (dB) | swallows |\n");
    std::printf("|---|---|---|---|---|---|\n");
    for (const auto& r : spread_rows)
        std::printf("| %.0f | %.2f | %.2f | %.1f | %.1f | %ld |\n", r.carrier / 1e6, r.mtie * 1e9, r.floor * 1e9,
                    r.drop_average, r.drop_peak, r.swallows);
    std::printf("\nIntegrated jitter from 10 kHz to 25 MHz in integer mode with spread off, estimated "
                "from the noise fits (ring impulse sensitivity and .noise) through the linear loop at "
                "the band, trim and C1 voltage of an integer-mode lock:\n\n");
    std::printf("| carrier (MHz) | band | trim | jitter (ps rms) |\n");
    std::printf("|---|---|---|---|\n");
    for (const auto& r : jitter_rows)
        std::printf("| %.0f | %d | %d | %.1f |\n", r.carrier / 1e6, r.codes.band, r.codes.trim, r.total * 1e12);
    std::fflush(stdout);
}

// DRIFT

bool drift_figure(const Params& p, const Options& o, const LoopOptions& lo) {
    if (!p.has_ring_tc) {
        std::cerr << "drift_unlocks: not modelled, the parameter file gives no ring.tc (ring drift with "
                     "temperature); figure not made\n";
        return false;
    }
    const double t_cold = -40, t_hot = 125;
    const long ramp_cycles = std::lround(1e-3 * p.fref);
    auto scale = [&](double temp) { return 1.0 + p.ring_tc * (temp - p.temp); };
    if (scale(t_cold) <= 0 || scale(t_hot) <= 0) throw std::runtime_error("ring.tc gives a negative frequency");

    Session s(p, lo);
    s.loop->set_ring_scale(scale(t_cold));
    s.configure(o.carrier, p.fref, o.spread_pct, o.fmod, kRun | kSpreadOn | (o.dssc ? kDssc : 0));
    if (!s.run_to_lock(kLockWaitCycles)) throw std::runtime_error("drift run: no lock at -40 C");
    s.loop->run_ref_cycles(kSpreadSettleCycles);
    long unlocks = 0;
    bool was_locked = s.loop->out().lock;
    for (long n = 0; n < ramp_cycles; ++n) {
        double temp = t_cold + (t_hot - t_cold) * (n + 1) / double(ramp_cycles);
        s.loop->set_ring_scale(scale(temp));
        s.loop->run_ref_cycles(1);
        bool locked = s.loop->out().lock;
        if (was_locked && !locked) ++unlocks;
        was_locked = locked;
    }
    figure("drift_unlocks", unlocks);
    return true;
}

// LOGIC BENCH

class Bench {
public:
    void check(bool ok, const std::string& what) {
        ++checks_;
        if (!ok) {
            ++failures_;
            std::cerr << "FAIL " << what << "\n";
        }
    }
    long failures() const { return failures_; }
    long checks() const { return checks_; }

private:
    long failures_ = 0, checks_ = 0;
};

// Control voltage at which a band gives f, or a value outside the grid when it cannot.
double voltage_for(const RingTable& ring, int band, double f) {
    const auto& v = ring.grid();
    if (f < ring.f(band, v.front())) return v.front() - 1;
    if (f > ring.f(band, v.back())) return v.back() + 1;
    double lo = v.front(), hi = v.back();
    for (int i = 0; i < 60; ++i) {
        double mid = 0.5 * (lo + hi);
        if (ring.f(band, mid) < f) lo = mid; else hi = mid;
    }
    return 0.5 * (lo + hi);
}

// Records OUT edges for `cycles` REF cycles and returns their peak-to-peak TIE.
double record_mtie(Session& s, double carrier, long cycles, const std::function<void(long)>& at_cycle) {
    std::vector<double> edges;
    s.loop->on_out_edge = [&edges](double t) { edges.push_back(t); };
    for (long n = 0; n < cycles; ++n) {
        if (at_cycle) at_cycle(n);
        s.loop->run_ref_cycles(1);
    }
    s.loop->on_out_edge = nullptr;
    if (edges.size() < 2) return 1e9;
    return measure::tie_pp(measure::tie(edges, edges.front(), carrier));
}

void logic_bench(const Params& p, const Options& o, const LoopOptions& lo) {
    Bench b;
    RingTable ring(p);
    const long lock_limit = std::lround(60e-6 * p.fref);
    const long watchdog = std::lround(50e-6 * p.fref) + 200;
    const double v_lo = p.cp_hold_v[0], v_hi = p.cp_hold_v[2];
    const uint32_t spread_ctrl = kRun | kSpreadOn | kDssc;
    const double mtie_limit = 4.2e-9;

    // carrier sweep at 7 %: no cal_fail, lock within 60 us of the bias settle, and a band that
    // holds the whole spread
    for (double fc = 380e6; fc <= 700e6 + 1; fc += 2e6) {
        Session s(p, lo);
        s.configure(fc, p.fref, 7, o.fmod, kRun);
        long settle = s.run_past_settle(kStartCycles);
        if (fc == 380e6) std::cerr << "bias settle at start-up: " << settle << " REF cycles\n";
        b.check(settle >= std::lround(12.5e-6 * p.fref) && settle < kStartCycles,
                "sweep " + mhz(fc) + ": bias settle of " + std::to_string(settle) + " REF cycles");
        bool locked = s.run_to_lock(lock_limit);
        const auto& out = s.loop->out();
        b.check(!out.cal_fail, "sweep " + mhz(fc) + ": cal_fail");
        b.check(locked, "sweep " + mhz(fc) + ": no lock within 60 us");
        if (!locked) continue;
        double v0 = voltage_for(ring, out.band, fc), v1 = voltage_for(ring, out.band, fc * 1.07);
        b.check(v0 >= v_lo && v1 <= v_hi, "sweep " + mhz(fc) + ": band " + std::to_string(out.band) +
                                              " needs " + std::to_string(v0) + " to " + std::to_string(v1) + " V");
        b.check(s.loop->vc1() >= v_lo && s.loop->vc1() <= v_hi, "sweep " + mhz(fc) + ": C1 voltage out of the window");
    }

    // calibration cannot succeed: no band reaches the carrier
    {
        Session s(p, lo);
        s.loop->set_ring_scale(0.3);
        s.configure(o.carrier, p.fref, 0, o.fmod, kRun);
        s.loop->run_ref_cycles(watchdog);
        b.check(s.loop->out().cal_fail, "no band fits: cal_fail not set within 50 us");
        b.check(!s.loop->out().lock, "no band fits: lock asserted");
    }

    // fb absent
    {
        Session s(p, lo);
        s.loop->set_ring_scale(0);
        s.configure(o.carrier, p.fref, 0, o.fmod, kRun);
        s.loop->run_ref_cycles(watchdog);
        b.check(s.loop->out().cal_fail, "fb absent: cal_fail not set within 50 us");
        b.check(!s.loop->out().lock, "fb absent: lock asserted");
    }

    // fb four times too fast
    {
        Session s(p, lo);
        s.loop->set_ring_scale(4);
        s.configure(o.carrier, p.fref, 0, o.fmod, kRun);
        s.loop->run_ref_cycles(watchdog);
        b.check(s.loop->out().cal_fail, "fb at 4x: cal_fail not set within 50 us");
        b.check(!s.loop->out().lock, "fb at 4x: lock asserted");
    }

    // refused writes keep the old value
    {
        Session s(p, lo);
        s.configure(o.carrier, p.fref, 0, o.fmod, kRun);
        uint32_t carrier = s.read(kCarrier);
        uint32_t spread = s.read(kSpread);
        s.loop->write(kCarrier, carrier_word(379e6, p.fref));
        s.loop->run_ref_cycles(4);
        b.check(s.loop->out().cfg_err, "carrier 379 MHz: no cfg_err");
        b.check(s.read(kCarrier) == carrier, "carrier 379 MHz: old value not kept");
        s.loop->write(kCarrier, carrier_word(701e6, p.fref));
        s.loop->run_ref_cycles(4);
        b.check(s.loop->out().cfg_err, "carrier 701 MHz: no cfg_err");
        s.loop->write(kSpread, 701u | (500u << 16));
        s.loop->run_ref_cycles(4);
        b.check(s.loop->out().cfg_err, "depth 7.01 %: no cfg_err");
        s.loop->write(kSpread, 700u);
        s.loop->run_ref_cycles(4);
        b.check(s.loop->out().cfg_err, "tri_half 0: no cfg_err");
        b.check(s.read(kSpread) == spread, "refused SPREAD: old value not kept");
        s.loop->write(kCarrier, carrier);
        s.loop->run_ref_cycles(4);
        b.check(!s.loop->out().cfg_err, "a good write does not clear cfg_err");
    }

    // vctrl kicked to the rail in lock: relock within 60 us
    {
        Session s(p, lo);
        s.configure(o.carrier, p.fref, 0, o.fmod, kRun);
        b.check(s.run_to_lock(kStartCycles), "kick: no first lock");
        s.loop->preset(p.vdd, p.vdd);
        double t_kick = s.loop->time();
        s.loop->ring_decimation = 1;
        s.loop->ring_edges.clear();
        s.loop->run_ref_cycles(lock_limit + 500);
        double relock = s.lock_from(t_kick);
        b.check(relock >= 0 && relock <= 60e-6, "kick: no relock within 60 us");
        b.check(s.lol_rises > 0 || relock > 0, "kick: loss of lock not seen");
        double err = measure::freq_error_ppm(s.loop->ring_edges, s.loop->time() - 5e-6, s.loop->time(), o.carrier);
        b.check(std::fabs(err) < 10, "kick: frequency error " + std::to_string(err) + " ppm after relock");
    }

    // spread changes act at a triangle minimum, at a fractional carrier
    const double fc = fractional_carrier(o);
    {
        Session s(p, lo);
        s.configure(fc, p.fref, 7, o.fmod, spread_ctrl);
        b.check(s.run_to_lock(kLockWaitCycles), "stop at peak: no lock");
        s.loop->run_ref_cycles(kSpreadSettleCycles);
        long period = std::lround(p.fref / o.fmod);
        long peak = 0;
        double vmax = -1;
        for (long n = 0; n < period; ++n) {
            s.loop->run_ref_cycles(1);
            if (s.loop->vc1() > vmax) {
                vmax = s.loop->vc1();
                peak = n;
            }
        }
        double mtie = record_mtie(s, fc, 3 * period, [&](long n) {
            if (n == peak) s.loop->write(kCtrl, kRun | kDssc);
        });
        b.check(mtie <= mtie_limit, "stop at peak: MTIE " + std::to_string(mtie * 1e9) + " ns");
        b.check(s.loop->out().lock && !s.lol_rises, "stop at peak: lock lost");
    }
    {
        Session s(p, lo);
        s.configure(fc, p.fref, 2, o.fmod, spread_ctrl);
        b.check(s.run_to_lock(kLockWaitCycles), "depth 2 to 7 %: no lock");
        s.loop->run_ref_cycles(kSpreadSettleCycles);
        long period = std::lround(p.fref / o.fmod);
        double mtie = record_mtie(s, fc, 3 * period, [&](long n) {
            if (n == period / 3) s.loop->write(kSpread, 700u | (static_cast<uint32_t>(period / 2) << 16));
        });
        b.check(mtie <= mtie_limit, "depth 2 to 7 %: MTIE " + std::to_string(mtie * 1e9) + " ns");
        b.check(s.loop->vc1() >= v_lo && s.loop->vc1() <= v_hi, "depth 2 to 7 %: C1 voltage out of the window");
        b.check(s.loop->out().lock && !s.lol_rises, "depth 2 to 7 %: lock lost");
    }
    {
        Session s(p, lo);
        s.configure(fc, p.fref, 7, o.fmod, kRun | kDssc);
        b.check(s.run_to_lock(kLockWaitCycles), "spread after search: no lock");
        s.loop->run_ref_cycles(500);
        long period = std::lround(p.fref / o.fmod);
        double vmin = 1e9, vmax = -1;
        double mtie = record_mtie(s, fc, 3 * period, [&](long n) {
            if (n == 10) s.loop->write(kCtrl, spread_ctrl);
            vmin = std::min(vmin, s.loop->vc1());
            vmax = std::max(vmax, s.loop->vc1());
        });
        b.check(mtie <= mtie_limit, "spread after search: MTIE " + std::to_string(mtie * 1e9) + " ns");
        b.check(vmin >= v_lo && vmax <= v_hi, "spread after search: C1 voltage out of the window");
        b.check(s.loop->swallows() > 0, "spread after search: no swallow");
    }

    // hop with spread and DSSC on: lock again, and swallows again
    {
        Session s(p, lo);
        s.configure(fc, p.fref, 7, o.fmod, spread_ctrl);
        b.check(s.run_to_lock(kLockWaitCycles), "hop in spread: no first lock");
        s.loop->run_ref_cycles(kSpreadSettleCycles);
        double target = std::max(380e6, fc / 1.2);
        double t_write = s.loop->time();
        s.loop->write(kCarrier, carrier_word(target, p.fref));
        s.loop->run_ref_cycles(lock_limit);
        double relock = s.lock_from(t_write);
        b.check(relock >= 0 && relock <= 60e-6, "hop in spread: no lock within 60 us of the write");
        long before = s.loop->swallows();
        s.loop->run_ref_cycles(kSpreadSettleCycles);
        b.check(s.loop->swallows() > before, "hop in spread: no swallow after the hop");
    }

    std::cerr << "logic bench: " << b.checks() << " checks\n";
    figure("failures", b.failures());
}

// AGREE STIMULUS

void write_edges(const std::string& path, const std::vector<double>& edges) {
    std::ofstream f(path);
    if (!f) throw std::runtime_error("cannot write " + path);
    char line[64];
    for (double t : edges) {
        std::snprintf(line, sizeof line, "%.15e\n", t);
        f << line;
    }
    if (!f) throw std::runtime_error("write failed: " + path);
}

void agree(const Params& p, const Options& o, const LoopOptions& lo) {
    const double carrier = 600e6, n = 12;

    // calibration and lock as the logic does it, integer mode, or the lock on preset codes
    LogicOutputs codes;
    double vctrl, vc1;
    if (o.band >= 0) {
        FixedLock lock = settle_on_codes(p, o.band, o.trim, static_cast<int>(n), kLockWaitCycles, lo);
        codes = lock.codes;
        vctrl = lock.vctrl;
        vc1 = lock.vc1;
    } else {
        Session s(p, lo);
        s.configure(carrier, p.fref, 0, o.fmod, kRun | 8u);
        if (!s.run_to_lock(kLockWaitCycles)) throw std::runtime_error("agree: no lock at 600 MHz");
        s.loop->run_ref_cycles(500);
        codes = s.loop->out();
        vctrl = s.loop->vctrl();
        vc1 = s.loop->vc1();
    }

    // preset run on fixed codes
    codes.hold = false;
    codes.en = true;
    codes.ndiv = static_cast<int>(n);
    codes.oen = false;
    FixedLogic fixed(codes);
    // the transistor run's REF grid, so that both sample the phase steps at the same edges
    const double first_fb = o.ref_start - 1.0e-9;
    Reference stepped(p.fref, o.ref_start);
    stepped.phase_step(o.phase_at, o.phase_step);
    stepped.frequency_step(o.freq_at, o.freq_step);
    Loop loop(p, fixed, stepped, lo);
    loop.preset(vc1, vctrl);
    RingTable ring(p);
    double f = ring.f(codes.band, vctrl);
    loop.preset_phase(n - f * (first_fb - p.mmd_delay_s), n);
    loop.record_ref = loop.record_fb = true;
    long cycles = std::lround(o.end * p.fref);
    loop.run_ref_cycles(cycles);

    std::filesystem::create_directories(o.out_dir);
    std::vector<double> ref_edges, fb_edges;
    for (double t : loop.ref_edges)
        if (t <= o.end) ref_edges.push_back(t);
    for (double t : loop.fb_edges)
        if (t <= o.end) fb_edges.push_back(t);
    write_edges(o.out_dir + "/ref_edges.txt", ref_edges);
    write_edges(o.out_dir + "/fb_edges.txt", fb_edges);

    std::ofstream pre(o.out_dir + "/preset.txt");
    pre << "# generated by urbel_model --scenario agree: codes and filter voltages of the settled "
           "600 MHz integer lock\n";
    pre << "band = " << codes.band << "\ntrim = " << codes.trim << "\nvpre = " << vctrl << "\nvc1 = " << vc1 << "\n";
    if (!pre) throw std::runtime_error("cannot write preset.txt");
    std::cerr << "agree: band " << codes.band << " trim " << codes.trim << " vctrl " << vctrl << " V, vc1 " << vc1
              << " V; " << ref_edges.size() << " REF and " << fb_edges.size() << " fb edges written\n";
}

}  // namespace

int main(int argc, char** argv) {
    Options o = parse_args(argc, argv);
    try {
        Params p = read_params(o.params);
        LoopOptions lo;
        lo.p_offset = o.p_offset;

        if (o.scenario == "figures") {
            // a part that fails is reported and the others still run
            bool complete = true;
            std::vector<LockedPoint> points;
            auto part = [&complete](const char* name, const std::function<bool()>& run) {
                try {
                    complete &= run();
                } catch (const std::exception& e) {
                    std::cerr << "urbel_model: " << name << ": " << e.what() << "\n";
                    complete = false;
                }
            };
            part("hops", [&] { hop_figures(p, o, lo, points); return true; });
            part("loop", [&] { loop_figures(p, points); return true; });
            part("mtie", [&] { mtie_figures(p, o, lo, true); return true; });
            part("drift", [&] { return drift_figure(p, o, lo); });
            if (!complete) {
                std::cerr << "urbel_model: some figures could not be made (see above)\n";
                return 3;
            }
        } else if (o.scenario == "jitter") {
            jitter_figures(p, o, jitter_locks(p, o, lo));
        } else if (o.scenario == "mtie") {
            mtie_figures(p, o, lo, false);
        } else if (o.scenario == "sweep") {
            sweep(p, o, lo);
        } else if (o.scenario == "logic") {
            logic_bench(p, o, lo);
        } else if (o.scenario == "agree") {
            agree(p, o, lo);
        } else {
            usage("unknown scenario " + o.scenario);
        }
    } catch (const ParamError& e) {
        std::cerr << "urbel_model: parameter file: " << e.what() << "\n";
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "urbel_model: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
