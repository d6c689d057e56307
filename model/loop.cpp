#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace urbel {

namespace {

double interp_linear(const std::vector<double>& x, const std::vector<double>& y, double v) {
    if (v <= x.front()) return y.front();
    if (v >= x.back()) return y.back();
    size_t k = std::upper_bound(x.begin(), x.end(), v) - x.begin() - 1;
    double u = (v - x[k]) / (x[k + 1] - x[k]);
    return y[k] + u * (y[k + 1] - y[k]);
}

const double kPi = 3.14159265358979323846;

// 4-point Gauss-Legendre on [-1, 1]
constexpr double kGaussX[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                               0.8611363115940526};
constexpr double kGaussW[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                               0.3478548451374538};

}  // namespace

// RING TABLE

RingTable::RingTable(const Params& p) : v_(p.ring_vctrl) {
    size_t n = v_.size();
    for (int b = 0; b < kBands; ++b) {
        const auto& f = p.ring_f[b];
        if (f.empty()) {
            f_.emplace_back();
            slope_.emplace_back();
            continue;
        }
        std::vector<double> d(n - 1), m(n);
        for (size_t k = 0; k + 1 < n; ++k) d[k] = (f[k + 1] - f[k]) / (v_[k + 1] - v_[k]);
        m[0] = d[0];
        m[n - 1] = d[n - 2];
        for (size_t k = 1; k + 1 < n; ++k) {
            // Fritsch-Butland slopes keep each cell monotone
            if (d[k - 1] * d[k] <= 0) {
                m[k] = 0;
            } else {
                double h0 = v_[k] - v_[k - 1], h1 = v_[k + 1] - v_[k];
                m[k] = 3 * (h0 + h1) / ((2 * h1 + h0) / d[k - 1] + (h1 + 2 * h0) / d[k]);
            }
        }
        f_.push_back(f);
        slope_.push_back(m);
    }
}

bool RingTable::has(int band) const { return band >= 0 && band < kBands && !f_[band].empty(); }

double RingTable::f(int band, double v) const {
    if (!has(band)) throw std::runtime_error("ring: band " + std::to_string(band) + " has no table");
    const auto& f = f_[band];
    if (v <= v_.front()) return f.front();
    if (v >= v_.back()) return f.back();
    size_t k = std::upper_bound(v_.begin(), v_.end(), v) - v_.begin() - 1;
    double h = v_[k + 1] - v_[k];
    double u = (v - v_[k]) / h;
    double u2 = u * u, u3 = u2 * u;
    return (2 * u3 - 3 * u2 + 1) * f[k] + (u3 - 2 * u2 + u) * h * slope_[band][k] +
           (-2 * u3 + 3 * u2) * f[k + 1] + (u3 - u2) * h * slope_[band][k + 1];
}

double RingTable::dfdv(int band, double v) const {
    if (!has(band)) throw std::runtime_error("ring: band " + std::to_string(band) + " has no table");
    const auto& f = f_[band];
    if (v <= v_.front() || v >= v_.back()) return 0.0;
    size_t k = std::upper_bound(v_.begin(), v_.end(), v) - v_.begin() - 1;
    double h = v_[k + 1] - v_[k];
    double u = (v - v_[k]) / h;
    double u2 = u * u;
    return ((6 * u2 - 6 * u) * f[k] + (3 * u2 - 4 * u + 1) * h * slope_[band][k] +
            (-6 * u2 + 6 * u) * f[k + 1] + (3 * u2 - 2 * u) * h * slope_[band][k + 1]) /
           h;
}

double RingTable::voltage(int band, double target) const {
    double lo = v_.front(), hi = v_.back();
    if (!(f(band, lo) <= target && target <= f(band, hi)))
        throw std::runtime_error("ring: band " + std::to_string(band) + " does not reach " +
                                 std::to_string(target / 1e6) + " MHz on its grid");
    for (int i = 0; i < 100; ++i) {
        double mid = 0.5 * (lo + hi);
        if (f(band, mid) < target) lo = mid; else hi = mid;
    }
    return 0.5 * (lo + hi);
}

// REFERENCE

void Reference::advance() {
    double period = period_;
    if (next_ >= freq_at_) period = period_ / (1.0 + freq_rel_);
    next_ += period;
    // the first edge after the frequency step keeps the old spacing up to the step time
    if (next_ - period < freq_at_ && next_ > freq_at_) {
        double before = freq_at_ - (next_ - period);
        next_ = freq_at_ + (period - before) / (1.0 + freq_rel_);
    }
}

// FILTER

Trajectory filter_trajectory(double r1, double c1, double c2, double v1, double v2, double current,
                             bool hold, double hold_r, double hold_v) {
    Trajectory tr;
    if (!hold) {
        double ct = c1 + c2;
        double tau = r1 * c1 * c2 / ct;
        double d0 = v2 - v1;
        double dinf = current * r1 * c1 / ct;
        double q0 = c1 * v1 + c2 * v2;
        tr.a2 = (q0 + c1 * dinf) / ct;
        tr.b2 = current / ct;
        tr.c12 = c1 / ct * (d0 - dinf);
        tr.l1 = -1.0 / tau;
        tr.a1 = tr.a2 - dinf;
        tr.b1 = tr.b2;
        tr.c11 = -c2 / ct * (d0 - dinf);
        return tr;
    }

    double g = 1.0 / r1, gh = 1.0 / hold_r;
    double a11 = -g / c1, a12 = g / c1, a21 = g / c2, a22 = -(g + gh) / c2;
    double xinf = hold_v + current / gh;
    double y1 = v1 - xinf, y2 = v2 - xinf;
    double tr_a = a11 + a22, det = a11 * a22 - a12 * a21;
    double disc = std::sqrt(tr_a * tr_a - 4 * det);
    double l1 = 0.5 * (tr_a + disc), l2 = 0.5 * (tr_a - disc);
    double k = 1.0 / (l1 - l2);
    // (A - l2 I) y and (A - l1 I) y
    double m1y1 = (a11 - l2) * y1 + a12 * y2, m1y2 = a21 * y1 + (a22 - l2) * y2;
    double m2y1 = (a11 - l1) * y1 + a12 * y2, m2y2 = a21 * y1 + (a22 - l1) * y2;
    tr.l1 = l1;
    tr.l2 = l2;
    tr.a1 = tr.a2 = xinf;
    tr.c11 = k * m1y1;
    tr.c21 = -k * m2y1;
    tr.c12 = k * m1y2;
    tr.c22 = -k * m2y2;
    return tr;
}

// RING CONTROL

double ring_lag_tau(double pole_hz) {
    if (!(pole_hz > 0)) throw std::invalid_argument("ring pole must be positive");
    return std::isinf(pole_hz) ? 0.0 : 1.0 / (2 * kPi * pole_hz);
}

// The lag's answer to a + b s + c1 exp(l1 s) + c2 exp(l2 s), starting from r0:
//   a + b (s - tau) + (r0 - a + b tau) exp(-s/tau) + sum c (exp(l s) - exp(-s/tau)) / (1 + l tau),
// where a term with l near -1/tau takes its limit c (s/tau) exp(-s/tau).
double RingControl::at(double s) const {
    if (tau == 0) return tr.vctrl(s);
    double decay = std::exp(-s / tau);
    auto term = [&](double c, double l) {
        if (c == 0) return 0.0;
        double d = 1 + l * tau;
        if (std::fabs(d) > 1e-6) return c * (std::exp(l * s) - decay) / d;
        double x = (l + 1 / tau) * s;
        return c * (s / tau) * decay * (x == 0 ? 1.0 : std::expm1(x) / x);
    };
    return tr.a2 + tr.b2 * (s - tau) + (r0 - tr.a2 + tr.b2 * tau) * decay + term(tr.c12, tr.l1) +
           term(tr.c22, tr.l2);
}

FixedLock settle_on_codes(const Params& p, int band, int trim, int ndiv, long cycles,
                          const LoopOptions& opt) {
    if (band < 0 || band >= kBands || trim < 0 || trim >= kTrims || ndiv < 4)
        throw std::invalid_argument("preset codes out of range");
    LogicOutputs codes;
    codes.band = band;
    codes.trim = trim;
    codes.ndiv = ndiv;
    codes.hold = false;
    codes.en = true;
    FixedLogic logic(codes);
    Loop loop(p, logic, Reference(p.fref), opt);
    double v = RingTable(p).voltage(band, ndiv * p.fref);
    loop.preset(v, v);
    loop.run_ref_cycles(cycles);
    return {codes, loop.vctrl(), loop.vc1()};
}

// LOOP

Loop::Loop(const Params& p, Logic& logic, Reference ref, const LoopOptions& opt)
    : p_(p), logic_(logic), ref_(ref), opt_(opt), ring_(p), tau_(ring_lag_tau(p.ring_pole_hz)) {
    if (p_.mmd_p + opt_.p_offset < 1) throw std::invalid_argument("divider latency below 1");
    double mid_up = interp_linear(p_.cp_vgrid, p_.cp_iup_v, 0.8);
    double mid_dn = interp_linear(p_.cp_vgrid, p_.cp_idn_v, 0.8);
    if (!(mid_up > 0) || !(mid_dn > 0)) throw std::invalid_argument("pump compliance table is zero at 0.8 V");
    out_ = logic_.outputs();
    last_req_ = out_.req;
    next_fb_target_ = std::floor(phase_) + std::max(4, out_.ndiv);
    schedule(ref_.next(), Ev::RefRise);
}

void Loop::preset_phase(double cycles, double next_fb_count) {
    phase_ = cycles;
    next_fb_target_ = next_fb_count;
    next_ring_edge_ = std::floor(phase_) + 1;
    if (ring_decimation > 0) next_record_edge_ = std::ceil(phase_ / ring_decimation) * ring_decimation;
}

double Loop::ring_f(double v) const {
    if (!out_.en) return 0.0;
    return ring_scale_ * ring_.f(out_.band, v);
}

double Loop::pump_current() const {
    if (out_.hold || !out_.en) return 0.0;
    double i = p_.cp_leak;
    double v = v2_;
    if (up_ && v < p_.cp_clamp_v)
        i += p_.cp_iup[out_.trim] * interp_linear(p_.cp_vgrid, p_.cp_iup_v, v) /
             interp_linear(p_.cp_vgrid, p_.cp_iup_v, 0.8);
    if (dn_)
        i -= p_.cp_idn[out_.trim] * interp_linear(p_.cp_vgrid, p_.cp_idn_v, v) /
             interp_linear(p_.cp_vgrid, p_.cp_idn_v, 0.8);
    return i;
}

double Loop::phase_gain(const RingControl& rc, double s0, double s1) const {
    if (s1 <= s0 || !out_.en) return 0.0;
    double half = 0.5 * (s1 - s0), mid = 0.5 * (s1 + s0);
    double sum = 0;
    for (int i = 0; i < 4; ++i) sum += kGaussW[i] * ring_f(rc.at(mid + half * kGaussX[i]));
    return sum * half;
}

int Loop::modulator_latency(long cycles) const {
    if (exact_words_.size() != words_.size() || static_cast<long>(words_.size()) < cycles + 8)
        throw std::runtime_error("modulator word not readable, or too few fb cycles to align it");
    int best = -1;
    double best_span = 1e300;
    size_t end = words_.size();
    for (int lat = 0; lat <= 6; ++lat) {
        double sum = 0, lo = 0, hi = 0;
        for (size_t j = end - cycles; j < end; ++j) {
            sum += words_[j] - exact_words_[j - lat];
            lo = std::min(lo, sum);
            hi = std::max(hi, sum);
        }
        if (hi - lo < best_span) {
            best_span = hi - lo;
            best = lat;
        }
    }
    if (best_span > 8) throw std::runtime_error("modulator output does not follow its word");
    return best;
}

void Loop::use_exact_divider(int latency) { exact_latency_ = latency; }

// words_[k] is the word after fb edge k + 1, and the cycle that starts at fb edge m counts
// the word set p edges earlier.
int Loop::word_for_cycle(long m) const {
    long j = m - (p_.mmd_p + opt_.p_offset) - 1;
    int w;
    if (words_.empty())
        w = out_.ndiv;
    else if (j < 0)
        w = words_.front();
    else if (j >= static_cast<long>(words_.size()))
        w = words_.back();
    else
        w = words_[j];
    return std::max(4, w);  // codes below 4 read as 4
}

void Loop::refresh_outputs() {
    LogicOutputs o = logic_.outputs();
    if (o.req != last_req_) {
        last_req_ = o.req;
        if (o.oen && out_.en) swallow_at_.push_back(std::floor(phase_) + opt_.swallow_latency);
    }
    if (!o.oen) swallow_at_.clear();
    out_ = o;
}

void Loop::segment(double dt) {
    const bool on = out_.en;
    Trajectory tr = filter_trajectory(p_.lf_r1, p_.lf_c1, p_.lf_c2, v1_, v2_, pump_current(), out_.hold,
                                      opt_.hold_r, p_.cp_hold_v[out_.hsel >= 2 ? 2 : out_.hsel]);
    const RingControl rc{tr, tau_, vr_};
    double end_phase = phase_ + phase_gain(rc, 0, dt);
    if (ring_decimation > 0 && next_record_edge_ < phase_)
        next_record_edge_ = std::ceil(phase_ / ring_decimation) * ring_decimation;
    double s_known = 0, phase_known = phase_;
    double stop = dt;

    if (on) {
        for (;;) {
            double target = next_fb_target_;
            int kind = 0;
            if (on_out_edge && next_ring_edge_ < target) {
                target = next_ring_edge_;
                kind = 1;
            }
            if (ring_decimation > 0 && next_record_edge_ < target) {
                target = next_record_edge_;
                kind = 2;
            }
            if (target > end_phase) break;

            double s = s_known + (target - phase_known) / std::max(1.0, ring_f(rc.at(s_known)));
            for (int it = 0; it < 20; ++it) {
                s = std::clamp(s, s_known, dt);
                double g = phase_known + phase_gain(rc, s_known, s) - target;
                double step = g / std::max(1.0, ring_f(rc.at(s)));
                s -= step;
                if (std::fabs(g) < 1e-9) break;
            }
            s = std::clamp(s, s_known, dt);
            double tc = t_ + s;
            s_known = s;
            phase_known = target;

            if (kind == 1) {
                while (!swallow_at_.empty() && swallow_at_.front() < target) swallow_at_.pop_front();
                if (!swallow_at_.empty() && swallow_at_.front() == target) {
                    swallow_at_.pop_front();
                    ++swallow_count_;
                } else if (out_.oen) {
                    if (!p_.has_out) throw std::runtime_error("OUT edges asked for, but the parameter file has no out.delay_s");
                    on_out_edge(tc + p_.out_delay_s);
                }
                next_ring_edge_ = target + 1;
            } else if (kind == 2) {
                ring_edges.push_back(tc);
                next_record_edge_ = target + ring_decimation;
            } else {
                ++cycle_index_;
                if (exact_latency_ >= 0) {
                    long j = cycle_index_ - (p_.mmd_p + opt_.p_offset) - 1 - exact_latency_;
                    j = std::clamp(j, 0L, static_cast<long>(exact_words_.size()) - 1);
                    next_fb_target_ = target + exact_words_[j];
                } else {
                    next_fb_target_ = target + word_for_cycle(cycle_index_);
                }
                schedule(tc + p_.mmd_delay_s, Ev::FbRise);
                stop = s;  // the fb edge may come before the end of this segment
                break;
            }
        }
    }

    v1_ = tr.vc1(stop);
    v2_ = tr.vctrl(stop);
    vr_ = rc.at(stop);
    if (stop < dt)
        phase_ = phase_known;
    else
        phase_ = std::max(phase_known + phase_gain(rc, s_known, dt), phase_known);
    t_ += stop;

    if (!on_out_edge) {
        while (!swallow_at_.empty() && swallow_at_.front() <= phase_) {
            swallow_at_.pop_front();
            ++swallow_count_;
        }
        next_ring_edge_ = std::floor(phase_) + 1;
    }
}

void Loop::advance_to(double t_end) {
    while (t_ < t_end) {
        double dt = t_end - t_;
        double cap = (up_ || dn_) && !out_.hold ? opt_.max_pump_step : opt_.max_step;
        if (dt > cap) dt = cap;
        uint64_t before = seq_;
        segment(dt);
        if (seq_ != before) return;  // a new event may now be first
    }
}

void Loop::handle(const Event& e) {
    switch (e.type) {
    case Ev::RefRise: {
        ++ref_count_;
        if (record_ref) ref_edges.push_back(e.t);
        if (!writes_.empty()) {
            logic_.bus(writes_.front().first, writes_.front().second, true);
            writes_.pop_front();
            logic_.clk_ref(true);
            logic_.bus(0, 0, false);
        } else {
            logic_.clk_ref(true);
        }
        refresh_outputs();
        if (!resetting_) schedule(e.t + p_.pfd_delay_s, Ev::UpRise);
        schedule(e.t + 0.5 / p_.fref, Ev::RefFall);
        ref_.advance();
        schedule(ref_.next(), Ev::RefRise);
        if (on_ref_edge) on_ref_edge(*this);
        break;
    }
    case Ev::RefFall:
        logic_.clk_ref(false);
        refresh_outputs();
        break;
    case Ev::UpRise:
        if (resetting_ || up_) break;
        up_ = true;
        if (dn_) {
            resetting_ = true;
            schedule(e.t + p_.pfd_reset_s, Ev::PfdReset);
        }
        break;
    case Ev::DnRise:
        if (resetting_ || dn_) break;
        dn_ = true;
        if (up_) {
            resetting_ = true;
            schedule(e.t + p_.pfd_reset_s, Ev::PfdReset);
        }
        break;
    case Ev::PfdReset:
        up_ = dn_ = false;
        resetting_ = false;
        break;
    case Ev::FbRise: {
        ++fb_index_;
        if (record_fb) fb_edges.push_back(e.t);
        logic_.fb(true);
        refresh_outputs();
        words_.push_back(out_.ndiv);
        double exact;
        if (logic_.divider_word(exact)) exact_words_.push_back(exact);
        schedule(e.t + p_.pfd_delay_s, Ev::DnRise);
        double f = ring_f(vr_);
        schedule(e.t + (f > 0 ? 2.0 / f : 1e-9), Ev::FbFall);
        break;
    }
    case Ev::FbFall:
        logic_.fb(false);
        refresh_outputs();
        break;
    }
}

void Loop::run_ref_cycles(long cycles) {
    long target = ref_count_ + cycles;
    while (ref_count_ < target) {
        Event e = queue_.top();
        uint64_t before = seq_;
        advance_to(e.t);
        if (seq_ != before && queue_.top().t < e.t) continue;
        if (t_ < e.t) continue;
        queue_.pop();
        handle(e);
    }
}

}  // namespace urbel
