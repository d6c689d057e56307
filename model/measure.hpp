#pragma once

#include <cstddef>
#include <vector>

// Times in seconds, frequencies in Hz. Every function throws std::invalid_argument on empty,
// too short, unsorted (edges must rise strictly) or non-finite input.
namespace urbel::measure {

// TIE AND MTIE

// tie[k] = edges[k] - (t0 + k / f_carrier)
std::vector<double> tie(const std::vector<double>& edges, double t0, double f_carrier);

double tie_pp(const std::vector<double>& tie);

// Largest peak-to-peak over any `window` consecutive samples; window = tie.size() is tie_pp.
double mtie(const std::vector<double>& tie, std::size_t window);

// SPECTRUM WITH A GAUSSIAN RBW

// The fundamental is taken from the rising edges themselves, X(f) = sum w(t_k) exp(-j 2 pi f t_k),
// as a pulse train's, so a missing edge costs the line 1/m of a train of m. Power is relative
// to the whole fundamental, |X|^2 / (f W)^2 with W the window's integral, so a clean carrier
// reads 1. The filter is a Gaussian window of -3 dB width rbw, truncated at +-4 sigma
// (2.12 / rbw long). Over window positions along the record the power is averaged (average
// detector) and its largest value kept (peak detector).
struct Line {
    double frequency;
    double power;
};

enum class Detector { average, peak };

struct Spectrum {
    double f_start;
    double step;                // about rbw / 4.24 or finer
    std::vector<double> power;  // average detector, at f_start + i * step
    std::vector<double> peak;   // peak detector, same points
};

Spectrum rbw_spectrum(const std::vector<double>& edges, double rbw, double f_lo, double f_hi);

// Highest point in [f_lo, f_hi], refined by a parabola through the log of its neighbours.
Line highest(const Spectrum& spectrum, double f_lo, double f_hi,
             Detector detector = Detector::average);

Line rbw_peak(const std::vector<double>& edges, double rbw, double f_lo, double f_hi,
              Detector detector = Detector::average);

// Searched over f_carrier (1 - depth) to f_carrier (1 + 2 depth): a DSSC output carries its
// energy at the ring's instantaneous frequency, up to f_carrier (1 + depth), not at its mean.
Line spread_peak(const std::vector<double>& edges, double rbw, double f_carrier, double depth,
                 Detector detector = Detector::average);

// 10 log10(unspread peak / spread peak), both searched as spread_peak, by each detector
struct PeakDrop {
    double average_db;
    double peak_db;
};

PeakDrop peak_drop(const std::vector<double>& spread_edges,
                   const std::vector<double>& unspread_edges, double rbw, double f_carrier,
                   double depth);

// INTEGRATED JITTER

// l_dbc is the single-sided L(f) in dBc/Hz; the phase variance counts both sidebands,
// 2 * integral of L over [f_lo, f_hi], log-log interpolated. No extrapolation.
double integrated_jitter(const std::vector<double>& offsets, const std::vector<double>& l_dbc,
                         double f_carrier, double f_lo = 1e4, double f_hi = 25e6);

// FREQUENCY ERROR AND SETTLING

// least-squares slope of edge time against index
double ls_period(const std::vector<double>& edges);

// (1 / (ls_period of edges in [t0, t1]) / f_target - 1) * 1e6
double freq_error_ppm(const std::vector<double>& edges, double t0, double t1, double f_target);

// Windows [t_end - window, t_end] after t_start, one per edge, each read by freq_error_ppm.
// Returns t_end - t_start of the first window from which every later window is within
// tol_ppm, so never less than `window`. Throws std::domain_error if the last window is out.
double settle_time(const std::vector<double>& edges, double t_start, double f_target,
                   double window = 5e-6, double tol_ppm = 10.0);

}
