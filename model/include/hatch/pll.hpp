// hatch/pll.hpp: the event-driven model of hatch-vernier around the Verilated hatch_ctrl.
//
// Events: REF_CK rises and falls, FB edges, the divider's mid-count sample of div_sel and the
// register writes of the preload. Between events the DCO frequency is constant, so
//   phi_dco(t) = phi_dco(t0) + f_dco(cb, fc) (t - t0)                 [DCO cycles]
// and FB comes div_delay after phi_dco crosses the next count boundary (N cycles on).
// The TDC converts x = t_fb - t_ref - dth_delay[dth] against 52 thresholds; the logic sees q from
// the REF_CK fall on, as the retiming flops give it. The fit file's format is in model/README.md.
#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace hatch {

constexpr int n_cmp = 52;   // TDC comparators

// A fit file that can't be read, or a field that is missing or garbled.
class FitError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// The fitted quantities of one corner (times in s, frequencies in Hz).
struct Fit {
  std::string corner;
  double f_ref = 0;                      // reference frequency
  double ref_delay = 0;                  // source zero crossings at ref_delay + k t_ref
  double refbuf_delay = 0;               // REF_CK rises this long after the source's crossing
  double div_delay = 0;                  // FB this long after the DCO edge that ends a count
  double fb_offset = 0;                  // t_fb - t_ref at cycle 0 (started in lock)
  double f_dco = 0;                      // at (f_dco_cb, f_dco_fc)
  int f_dco_cb = 0, f_dco_fc = 0;
  double kdco_hz = 0;                    // frequency falls by this a fine code
  double kcb_hz = 0;                     // frequency falls by this a coarse code
  std::array<double, n_cmp> threshold{}; // q[i] = 1 when x < threshold[i]
  double t_dth = 0;                      // start-edge delay of one dither step (mean, with four delays)
  std::array<double, 4> dth_delay{};     // start-edge delay at dth = 0..3: dth t_dth, or the fit's four
  int ds = 0, df = 0;                    // delay-line codes at which the thresholds hold
  // Optional: each line's cell delay against its code, (code, tau in s), codes rising, at least
  // two; both or neither. With them the thresholds follow the logic's ds, df (thresholds_at).
  std::vector<std::pair<int, double>> line_s, line_f;
  // Optional: the x = t_stop - t_start the TDC converts while cal_zero is high (the zero-input
  // mux), before the dither's start-edge delay.
  bool has_zero_x = false;
  double zero_x = 0;
  // Optional: the restart's fall reaches the prescaler's retiming flop this long after the
  // REF_CK rise that releases it (the logic's clock to output and the wire, less the flop's
  // setup); 0 when not given.
  double restart_delay = 0;
  std::vector<std::pair<int, int>> preload;   // register writes (address, data) in bus order

  // Noise, each optional: a source the fit does not give is left out (0).
  double dco_pn_1mhz = 0;                // L(1 MHz) of the free-running DCO's white FM part, linear (1/Hz)
  double dco_flicker_corner = 0;         // Hz where its 1/f^3 part meets the 1/f^2 part
  double ref_jitter = 0;                 // s rms a REF_CK edge, source and buffer, white
  double tdc_noise = 0;                  // s rms a comparator and conversion, referred to x
  double cmp_memory = 0;                 // s: a comparator's threshold after it read 1 less after it read 0
  double div_jitter = 0;                 // s rms a FB edge, prescaler and counters, white
  double clk_jitter = 0;                 // s rms a clk_adc edge, clkdiv2 and clkbuf, white over 0..f_clk / 2

  static Fit read(const std::string& path);        // throws FitError
  static Fit parse(const std::string& text, const std::string& name = "fit");
};

// "dco -112.0 dBc/Hz at 1 MHz, flicker corner 200 kHz; ref 250 fs; ..." or "none"
std::string noise_summary(const Fit& fit);

// The reference's step, in source time: from t_step on, the source is delayed by phase_step
// and its frequency is raised by freq_step_ppm. t_step is given in REF periods after the
// REF_CK rise of cycle 0 (the loop bench's run A: 5.25).
struct Stimulus {
  double phase_step = 0;                 // s, > 0 delays the reference
  double freq_step_ppm = 0;              // > 0 raises the reference frequency
  double step_at = 0;                    // REF periods after cycle 0's REF_CK rise
  int frac_k = 0;                        // 1..63: fractional mode, N = 31 + k/64, from the preload on
  struct Write {
    long cycle;                          // in REF cycle `cycle`, 2.5 ns after its REF_CK rise
    int addr, data;
  };
  std::vector<Write> writes;             // register writes during the run, in cycle order
  // mode switch: from the preload's integer mode to fractional k = switch_k requested in cycle
  // switch_in (the calibrated canceller and step registers, KFRAC, CTRL with frac_en, canc_en,
  // canc_lms, band_auto), and back to integer mode requested in cycle switch_out (CTRL without
  // frac_en)
  int switch_k = 0;
  long switch_in = -1, switch_out = -1;
  // cold start: these writes, in bus order, instead of the fit's preload (DS, DF seeds, the
  // ratio, CG, CTRL with seq_en last); the DCO starts when they are done at the logic's cb and
  // fc (CB's reset value 16 unless written), at the start of a count, and the logic's
  // sequencer runs the rest (band search, calibration, trim, ready)
  bool cold = false;
  std::vector<std::pair<int, int>> cold_writes;
  // cycle 0 at REF_CK rise start_rise after the reset release (0: the first), as the loop decks
  // place it; -1: the fourth (3), with loop_en as the preload writes it. From 3 on: the preload's
  // CTRL is written with loop_en clear and, when the preload sets it, CTRL with loop_en 2.5 ns
  // after rise start_rise - 2 (as the decks write it), so that the logic's loop_en reaches the
  // loop at cycle 0's rise (its two-flop synchroniser), as with the fourth rise and the preload.
  int start_rise = -1;
};

// One REF cycle k: REF_CK rise k to rise k + 1.
struct Cycle {
  long k = 0;                            // 0 = the fourth REF_CK rise after the reset release (or start_rise's)
  double t_ref = 0;                      // REF_CK rise, s
  double t_fb_ref = 0;                   // t_fb - t_ref with the nearest FB, s
  int e_obs = 0;                         // the logic's error of this conversion, LSB/4, as registered at rise k + 2
  int fc = 0;                            // fine code from this rise to the next
  double f_dco = 0;                      // DCO frequency from this rise to the next, Hz
  int div_sel = 0;                       // the logic's div_sel from this rise to the next
  int n_div = 0;                         // N of the count whose FB this cycle's conversion used
  double dco_cycles = 0;                 // DCO cycles from ideal rise k to ideal rise k + 1
  int e_c = 0;                           // the cancelled error of this conversion, LSB/16, as registered at rise k + 2
                                         // (q at rise k + 1, decode and cancel in cycle k + 1: three cycles of latency)
  bool lock = false, frac_on = false;    // the lock detector and the accumulator, at rise k + 1
  int cb = 0;                            // coarse band from this rise to the next
  int ds = 0, df = 0;                    // the delay-line codes of this cycle's conversion
  bool restart = false;                  // the logic's restart from this rise to the next
  bool zero = false;                     // this cycle's conversion was under cal_zero
  bool ready = false, cal_fail = false;  // the sequencer's ready and cal_fail, at rise k + 1
  int seq = 0;                           // the sequencer's state at rise k + 1 (IDLE 0 .. HOLD 11)
};

struct Comparator {
  int m, n;                              // slow tap m against fast tap n: threshold m tauS - n tauF
};

// The fit's TDC LSB: tau_s - tau_f, or with thresholds_ps the least-squares slope of the
// thresholds against their codes 5m - 4n.
double fit_lsb(const Fit& fit);

// The spiral map of tools/tdc_map.py: q[i] in ascending (m, n).
std::array<Comparator, n_cmp> comparator_map();

// A line's cell delay at a code: linear between the table's pairs, the end segments beyond.
double line_tau(const std::vector<std::pair<int, double>>& table, int code);

// The thresholds at delay-line codes ds, df: the fit's at its own codes, else
//   threshold_i(ds, df) = threshold_i + m_i (tauS(ds) - tauS(fit.ds)) - n_i (tauF(df) - tauF(fit.df));
// codes off the fit's without line_s_ps and line_f_ps, or a delay not above 0, throw.
std::array<double, n_cmp> thresholds_at(const Fit& fit, int ds, int df);

class Pll {
 public:
  // seed: every random source of the run (fixed: the same seed gives the same run)
  Pll(const Fit& fit, const Stimulus& stim, uint64_t seed = 1);
  ~Pll();
  Pll(const Pll&) = delete;
  Pll& operator=(const Pll&) = delete;

  Cycle next();                          // runs until cycle k is complete, k = 0, 1, ...
  long fb_edges() const;                 // FB edges the logic has been evaluated on (DR-12)

 private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

}  // namespace hatch
