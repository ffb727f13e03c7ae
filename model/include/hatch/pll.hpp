// hatch/pll.hpp: the event-driven model of hatch-vernier around the Verilated hatch_ctrl.
//
// Events: REF_CK rises and falls, FB edges, the divider's mid-count sample of div_sel and the
// register writes of the preload. Between events the DCO frequency is constant, so
//   phi_dco(t) = phi_dco(t0) + f_dco(cb, fc) (t - t0)                 [DCO cycles]
// and FB comes div_delay after phi_dco crosses the next count boundary (N cycles on).
// The TDC converts x = t_fb - t_ref - dth t_dth against 52 thresholds; the logic sees q from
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
  double t_dth = 0;                      // start-edge delay of one dither step
  int ds = 0, df = 0;                    // delay-line codes at which the thresholds hold
  std::vector<std::pair<int, int>> preload;   // register writes (address, data) in bus order

  static Fit read(const std::string& path);        // throws FitError
  static Fit parse(const std::string& text, const std::string& name = "fit");
};

// The reference's step, in source time: from t_step on, the source is delayed by phase_step
// and its frequency is raised by freq_step_ppm. t_step is given in REF periods after the
// REF_CK rise of cycle 0 (the loop bench's run A: 5.25).
struct Stimulus {
  double phase_step = 0;                 // s, > 0 delays the reference
  double freq_step_ppm = 0;              // > 0 raises the reference frequency
  double step_at = 0;                    // REF periods after cycle 0's REF_CK rise
};

// One REF cycle k: REF_CK rise k to rise k + 1.
struct Cycle {
  long k = 0;                            // 0 = the fourth REF_CK rise after the reset release
  double t_ref = 0;                      // REF_CK rise, s
  double t_fb_ref = 0;                   // t_fb - t_ref with the nearest FB, s
  int e_obs = 0;                         // the logic's error of this conversion, LSB/4
  int fc = 0;                            // fine code from this rise to the next
  double f_dco = 0;                      // DCO frequency from this rise to the next, Hz
  int div_sel = 0;                       // the logic's div_sel from this rise to the next
  int n_div = 0;                         // N of the count whose FB this cycle's conversion used
};

struct Comparator {
  int m, n;                              // slow tap m against fast tap n: threshold m tauS - n tauF
};

// The spiral map of tools/tdc_map.py: q[i] in ascending (m, n).
std::array<Comparator, n_cmp> comparator_map();

class Pll {
 public:
  Pll(const Fit& fit, const Stimulus& stim);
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
