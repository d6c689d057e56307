#pragma once

#include <cmath>
#include <cstdint>
#include <deque>
#include <functional>
#include <queue>
#include <vector>

#include "params.hpp"

namespace urbel {

struct LogicOutputs {
    int band = 0;
    int trim = 5;
    bool hold = true;
    int hsel = 1;
    bool en = false;
    bool oen = false;
    int ndiv = 12;
    bool req = false;
    bool lock = false;
    bool lol = false;
    bool cal_fail = false;
    bool cfg_err = false;
};

// The logic as the loop sees it: two clocks, a register port, and its outputs.
class Logic {
public:
    virtual ~Logic() = default;
    virtual void reset(bool asserted) = 0;
    virtual void clk_ref(bool level) = 0;
    virtual void fb(bool level) = 0;
    virtual void bus(int addr, uint32_t wdata, bool we) = 0;
    virtual uint32_t rdata() = 0;
    virtual LogicOutputs outputs() const = 0;
    // The modulator's input word in ring cycles (5.24), where the logic lets it be read.
    virtual bool divider_word(double& word) const {
        (void)word;
        return false;
    }
};

// Fixed codes and an integer ratio, with no register port; used for preset runs.
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const LogicOutputs& o) : out_(o) {}
    void reset(bool) override {}
    void clk_ref(bool) override {}
    void fb(bool) override {}
    void bus(int, uint32_t, bool) override {}
    uint32_t rdata() override { return 0; }
    LogicOutputs outputs() const override { return out_; }
    LogicOutputs& codes() { return out_; }

private:
    LogicOutputs out_;
};

// Ring frequency against vctrl per band: monotone cubic through the fitted points. A band
// without a table throws where it is used.
class RingTable {
public:
    explicit RingTable(const Params& p);
    bool has(int band) const;
    double f(int band, double vctrl) const;
    double dfdv(int band, double vctrl) const;
    double voltage(int band, double f) const;  // inside the grid, or throws
    const std::vector<double>& grid() const { return v_; }

private:
    std::vector<double> v_;
    std::vector<std::vector<double>> f_, slope_;
};

// Reference edges: nominal period, optional phase and frequency steps.
class Reference {
public:
    explicit Reference(double fref, double first_edge = 0.0) : period_(1.0 / fref), next_(first_edge) {}
    void phase_step(double at, double delay) { phase_at_ = at; phase_delay_ = delay; }
    void frequency_step(double at, double relative) { freq_at_ = at; freq_rel_ = relative; }
    double next() const { return next_ + (next_ >= phase_at_ ? phase_delay_ : 0.0); }
    void advance();

private:
    double period_;
    double next_;
    double phase_at_ = 1e300, phase_delay_ = 0;
    double freq_at_ = 1e300, freq_rel_ = 0;
};

// Closed-form solution of the filter with a constant pump current, or with the hold
// buffer driving vctrl: v(s) = a + b s + c1 exp(l1 s) + c2 exp(l2 s) for both nodes.
struct Trajectory {
    double a2 = 0, b2 = 0, c12 = 0, c22 = 0;  // vctrl
    double a1 = 0, b1 = 0, c11 = 0, c21 = 0;  // C1 node
    double l1 = 0, l2 = 0;
    double vctrl(double s) const { return a2 + b2 * s + c12 * std::exp(l1 * s) + c22 * std::exp(l2 * s); }
    double vc1(double s) const { return a1 + b1 * s + c11 * std::exp(l1 * s) + c21 * std::exp(l2 * s); }
};

Trajectory filter_trajectory(double r1, double c1, double c2, double v1, double v2, double current,
                             bool hold, double hold_r, double hold_v);

// vctrl as the ring's frequency follows it: the filter's trajectory through the control path's
// first-order lag (time constant tau, none at 0), from the lagged value r0 at s = 0.
struct RingControl {
    Trajectory tr;
    double tau = 0, r0 = 0;
    double at(double s) const;
};

double ring_lag_tau(double pole_hz);  // 0 for a pole at infinity

struct LoopOptions {
    double hold_r = 2e3;          // hold buffer output resistance, ohm (not fitted)
    int swallow_latency = 3;      // ck cycles from a req toggle to the swallowed edge
    int p_offset = 0;             // added to mmd.p, to sweep the latency
    double max_pump_step = 50e-12;
    double max_step = 2e-9;
};

// Settled lock on preset band and trim at an integer ratio: C1 and vctrl start where the band's
// table gives ndiv fref, and the loop runs `cycles` REF cycles from there.
struct FixedLock {
    LogicOutputs codes;
    double vctrl = 0, vc1 = 0;
};
FixedLock settle_on_codes(const Params& p, int band, int trim, int ndiv, long cycles,
                          const LoopOptions& opt = {});

class Loop {
public:
    Loop(const Params& p, Logic& logic, Reference ref, const LoopOptions& opt = {});

    void preset(double v1, double vctrl) { v1_ = v1; v2_ = vctrl; vr_ = vctrl; }
    void preset_phase(double cycles, double next_fb_count);  // ring phase, cycles
    void write(int addr, uint32_t data) { writes_.push_back({addr, data}); }
    void run_ref_cycles(long cycles);

    double time() const { return t_; }
    double vctrl() const { return v2_; }
    double vc1() const { return v1_; }
    double ring_vctrl() const { return vr_; }  // after the control path's lag
    double phase() const { return phase_; }
    long ref_cycles() const { return ref_count_; }
    long fb_count() const { return fb_index_; }
    long swallows() const { return swallow_count_; }
    const LogicOutputs& out() const { return out_; }
    double pump_current() const;

    void set_ring_scale(double s) { ring_scale_ = s; }

    // Dither off: the divider counts the modulator's input word exactly, delayed by the
    // modulator's own latency, instead of its integer output.
    int modulator_latency(long cycles) const;
    void use_exact_divider(int latency);

    // RECORDING
    std::vector<double> ref_edges, fb_edges;
    bool record_ref = false, record_fb = false;
    int ring_decimation = 0;                          // record every Mth ring edge (0: none)
    std::vector<double> ring_edges;
    std::function<void(double)> on_out_edge;          // every OUT rising edge while oen
    std::function<void(const Loop&)> on_ref_edge;     // after the logic has seen REF rise

private:
    enum class Ev { RefRise, RefFall, UpRise, DnRise, PfdReset, FbRise, FbFall };
    struct Event {
        double t;
        uint64_t seq;
        Ev type;
        bool operator>(const Event& o) const { return t > o.t || (t == o.t && seq > o.seq); }
    };

    void schedule(double t, Ev type) { queue_.push({t, seq_++, type}); }
    void handle(const Event& e);
    void advance_to(double t_end);
    void segment(double dt);
    double phase_gain(const RingControl& rc, double s0, double s1) const;
    double ring_f(double vctrl) const;
    void refresh_outputs();
    void on_ring_edge_target(double t_cross);
    int word_for_cycle(long m) const;

    const Params& p_;
    Logic& logic_;
    Reference ref_;
    LoopOptions opt_;
    RingTable ring_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    uint64_t seq_ = 0;
    std::deque<std::pair<int, uint32_t>> writes_;

    double t_ = 0, v1_ = 0.8, v2_ = 0.8, vr_ = 0.8, phase_ = 0;
    double tau_ = 0;
    double ring_scale_ = 1.0;
    bool up_ = false, dn_ = false, resetting_ = false;
    long ref_count_ = 0;
    LogicOutputs out_;
    bool last_req_ = false;

    // DIVIDER
    long fb_index_ = 0;            // fb edges seen
    double next_fb_target_ = 0;    // ring edge count that fires the next fb edge
    long cycle_index_ = 0;         // index of the divider cycle now counting
    std::vector<int> words_;       // ndiv after each fb edge
    std::vector<double> exact_words_;
    int exact_latency_ = -1;       // < 0: the divider counts ndiv

    // OUTPUT STAGE
    std::deque<double> swallow_at_;  // ring edge indices to swallow
    long swallow_count_ = 0;
    double next_ring_edge_ = 1;
    double next_record_edge_ = 0;
};

}  // namespace urbel
