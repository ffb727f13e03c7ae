// The model's blocks, one class each, and the event loop that runs them around hatch_ctrl.
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <limits>

#include "Vhatch_model_top.h"
#include "Vhatch_model_top___024root.h"
#include "hatch/pll.hpp"
#include "verilated.h"

// Verilator's scheduler for one evaluation, without eval_step's per-call bookkeeping (the
// garbage queue and the message flush, a mutex each): make bench gave 1.0 to 1.15 M REF cycles
// a second through eval_step and 1.6 to 1.8 M without, on the same loaded machine. The design
// has no classes, no $display and no threads, so neither has work.
void Vhatch_model_top___024root___eval(Vhatch_model_top___024root* vlSelf);

namespace hatch {
namespace {

constexpr double never = std::numeric_limits<double>::infinity();

// The loop bench's bus: reset released at 0.2 ns, then a 20 GHz pclk from 0.25 ns, three
// idle periods for the bus domain's reset synchroniser, then one write a period.
constexpr double t_reset = 0.2e-9;
constexpr double t_bus0 = 0.25e-9;
constexpr double t_pclk = 0.05e-9;
constexpr int cycle0_default = 3;   // cycle 0: the fourth REF_CK rise after the reset release

// Divider: div_sel is sampled when the program count reaches 4, four prescaler periods of
// 5 DCO cycles into a count, and sets that count's modulus (the divsel bench's rule, DR-6).
constexpr double phi_sample = 20;
// FB falls when the program count reaches 4: counts 0 to 3 take 5 + 5 + 5 + 4 DCO cycles.
constexpr double phi_fb_fall = 19;

// Random numbers: xoshiro256** seeded through splitmix64 from (seed, stream), one stream a
// source, so that one source's draws never move another's; Gaussians by the ziggurat of
// Marsaglia and Tsang (128 layers; the layer from the low 7 bits, the value from the top 32,
// so the two are independent).
uint64_t splitmix64(uint64_t& s) {
  uint64_t z = (s += 0x9E3779B97F4A7C15ull);
  z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
  z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
  return z ^ (z >> 31);
}

double unit_open(uint64_t r) { return (static_cast<double>(r >> 11) + 0.5) * 0x1.0p-53; }  // (0, 1)

class Ziggurat {
 public:
  Ziggurat() {
    const double m1 = 2147483648.0, vn = 9.91256303526217e-3;
    double dn = r_, tn = dn;
    const double q = vn / std::exp(-0.5 * dn * dn);
    k_[0] = static_cast<uint32_t>((dn / q) * m1);
    k_[1] = 0;
    w_[0] = q / m1;
    w_[127] = dn / m1;
    f_[0] = 1;
    f_[127] = std::exp(-0.5 * dn * dn);
    for (int i = 126; i >= 1; --i) {
      dn = std::sqrt(-2 * std::log(vn / dn + std::exp(-0.5 * dn * dn)));
      k_[i + 1] = static_cast<uint32_t>((dn / tn) * m1);
      tn = dn;
      f_[i] = std::exp(-0.5 * dn * dn);
      w_[i] = dn / m1;
    }
  }
  template <class Next>
  double operator()(Next&& next) const {
    for (;;) {
      const uint64_t r = next();
      const int32_t hz = static_cast<int32_t>(r >> 32);
      const int iz = static_cast<int>(r & 127);
      const uint32_t mag = hz < 0 ? 0u - static_cast<uint32_t>(hz) : static_cast<uint32_t>(hz);
      const double x = hz * w_[iz];
      if (mag < k_[iz]) return x;
      if (iz == 0) {                                  // the tail beyond r
        double t, y;
        do {
          t = -std::log(unit_open(next())) / r_;
          y = -std::log(unit_open(next()));
        } while (y + y < t * t);
        return hz > 0 ? r_ + t : -r_ - t;
      }
      if (f_[iz] + unit_open(next()) * (f_[iz - 1] - f_[iz]) < std::exp(-0.5 * x * x)) return x;
    }
  }

 private:
  static constexpr double r_ = 3.442619855899;
  uint32_t k_[128];
  double w_[128], f_[128];
};

const Ziggurat ziggurat;

class Rng {
 public:
  Rng(uint64_t seed, uint64_t stream) {
    uint64_t s = seed * 0xD1342543DE82EF95ull + stream;
    for (auto& w : s_) w = splitmix64(s);
  }
  uint64_t next() {
    const uint64_t out = rotl(s_[1] * 5, 7) * 9, t = s_[1] << 17;
    s_[2] ^= s_[0], s_[3] ^= s_[1], s_[1] ^= s_[2], s_[0] ^= s_[3], s_[2] ^= t, s_[3] = rotl(s_[3], 45);
    return out;
  }
  double gauss() {
    return ziggurat([this] { return next(); });
  }

 private:
  static uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }
  uint64_t s_[4];
};

// A Gaussian that depends on (seed, stream, k) only: the reference's jitter of edge k is the
// same however often edge k is asked for.
double gauss_at(uint64_t seed, uint64_t stream, long k) {
  uint64_t s = (seed * 0xD1342543DE82EF95ull + stream) ^ (static_cast<uint64_t>(k) * 0x9E3779B97F4A7C15ull);
  return ziggurat([&s] { return splitmix64(s); });
}

enum Stream : uint64_t { stream_ref = 1, stream_dco = 2, stream_tdc = 3, stream_div = 4, stream_clk = 5 };

// The DCO's free-running phase noise as phase kicks over each interval tau (a REF cycle):
//   white FM:   S_df = 2 L(1 MHz) (1 MHz)^2  [Hz^2/Hz, one-sided]  ->  var(dphi) = S_df / 2 tau  [cycles^2]
//   flicker FM: S_df f_c / f, as a sum of Ornstein-Uhlenbeck frequency processes with poles
//               100 Hz..21.5 MHz, three a decade, each of variance S_df f_c ln(r), r = 10^(1/3)
//               (the sum is 1/f within 0.2 dB from 1 kHz to 1 MHz, 1.4 dB low at 7 MHz, where
//               white FM is 10 log10(7 MHz / f_c) above it); dphi += the mean of df over tau, times tau.
//               The poles up to 100 kHz move every 16 kicks, by the exact step of 16 tau.
class DcoNoise {
 public:
  DcoNoise(const Fit& fit, uint64_t seed) : rng_(seed, stream_dco) {
    if (!(fit.dco_pn_1mhz > 0)) return;
    on_ = true;
    s_df_ = 2 * fit.dco_pn_1mhz * 1e12;
    if (fit.dco_flicker_corner > 0) {
      const double r = std::pow(10.0, 1.0 / 3);
      for (int i = 0; i < n_pole; ++i) {
        lambda_[i] = 2 * M_PI * 100 * std::pow(r, i);
        sigma_[i] = std::sqrt(s_df_ * fit.dco_flicker_corner * std::log(r));
        x_[i] = sigma_[i] * rng_.gauss();          // started in its stationary state
      }
      for (int i = 0; i < n_slow; ++i) slow_df_ += x_[i];
      flicker_ = true;
    }
  }
  bool on() const { return on_; }
  double kick(double tau) {                        // cycles, over tau
    double dphi = std::sqrt(0.5 * s_df_ * tau) * rng_.gauss();
    if (flicker_) {
      if (std::fabs(tau - tau_) > 1e-3 * tau) {
        tau_ = tau;
        for (int i = 0; i < n_pole; ++i) {
          a_[i] = std::exp(-lambda_[i] * tau * (i < n_slow ? slow_every : 1));
          b_[i] = sigma_[i] * std::sqrt(1 - a_[i] * a_[i]);
        }
      }
      if (++kicks_ % slow_every == 0) {
        slow_df_ = 0;
        for (int i = 0; i < n_slow; ++i) slow_df_ += x_[i] = a_[i] * x_[i] + b_[i] * rng_.gauss();
      }
      double df = slow_df_;
      for (int i = n_slow; i < n_pole; ++i) {
        const double x = a_[i] * x_[i] + b_[i] * rng_.gauss();
        df += 0.5 * (x + x_[i]);
        x_[i] = x;
      }
      dphi += df * tau;
    }
    return dphi;
  }

 private:
  static constexpr int n_pole = 16, n_slow = 10, slow_every = 16;
  Rng rng_;
  bool on_ = false, flicker_ = false;
  double s_df_ = 0, tau_ = 0, slow_df_ = 0;
  long kicks_ = -1;
  std::array<double, n_pole> lambda_{}, sigma_{}, x_{}, a_{}, b_{};
};

// Reference source and buffer.
//   phi_ref(t) = f_ref (t - ref_delay)                                       t < t_step
//              = f_ref (t - ref_delay - phase_step) + f_ref dppm (t - t_step)  t >= t_step
//   t_ref(k)   = (phi_ref = k) + refbuf_delay + j_k,  j_k white, ref_jitter rms
//   t_ideal(k) = k T_ref + ref_delay + refbuf_delay   (no step, no jitter: the clock's time base)
class RefSource {
 public:
  RefSource(const Fit& fit, uint64_t seed)
      : f_ref_(fit.f_ref), t_ref_(1 / fit.f_ref), delay_(fit.ref_delay), buf_(fit.refbuf_delay),
        jitter_(fit.ref_jitter), seed_(seed) {}

  void step(double t_step, double phase_step, double freq_step_ppm) {
    t_step_ = t_step;
    phase_step_ = phase_step;
    dppm_ = freq_step_ppm * 1e-6;
  }
  double t_ref(long k) const {
    double t = k * t_ref_ + delay_;
    if (t >= t_step_) t = std::max(t_step_, (t + phase_step_ + dppm_ * t_step_) / (1 + dppm_));
    return t + buf_ + (jitter_ > 0 ? jitter_ * gauss_at(seed_, stream_ref, k) : 0);
  }
  double t_ideal(long k) const { return k * t_ref_ + delay_ + buf_; }
  double t_fall(long k) const { return t_ref(k) + 0.5 * t_ref_; }
  // first k with t_ref(k) > t
  long first_after(double t) const {
    long k = static_cast<long>(std::floor((t - buf_ - delay_) * f_ref_)) - 2;
    while (t_ref(k) <= t) ++k;
    return k;
  }

 private:
  double f_ref_, t_ref_, delay_, buf_, jitter_;
  uint64_t seed_;
  double t_step_ = never, phase_step_ = 0, dppm_ = 0;
};

// LC DCO: f_dco(cb, fc) = f_dco0 - kdco_hz (fc - fc0) - kcb_hz (cb - cb0)
//         phi_dco(t)    = phi_dco(t0) + f_dco (t - t0)         [cycles]
class Dco {
 public:
  Dco(const Fit& fit)
      : f0_(fit.f_dco), cb0_(fit.f_dco_cb), fc0_(fit.f_dco_fc), kdco_hz_(fit.kdco_hz), kcb_hz_(fit.kcb_hz) {}

  double f(int cb, int fc) const { return f0_ - kdco_hz_ * (fc - fc0_) - kcb_hz_ * (cb - cb0_); }
  void start(double t, double phi, int cb, int fc) {
    t0_ = t;
    phi0_ = phi;
    f_dco_ = f(cb, fc);
    if (!(f_dco_ > 0)) throw std::runtime_error("the fitted DCO frequency is not above 0 at these codes");
  }
  void tune(double t, int cb, int fc) {        // new codes from t on
    phi0_ = phi(t);
    t0_ = t;
    f_dco_ = f(cb, fc);
    if (!(f_dco_ > 0)) throw std::runtime_error("the fitted DCO frequency is not above 0 at these codes");
  }
  double phi(double t) const { return phi0_ + f_dco_ * (t - t0_); }
  double time_at(double phi) const { return t0_ + (phi - phi0_) / f_dco_; }
  void rebase(double dphi) { phi0_ -= dphi; }  // phase counted from the count's start
  void kick(double dphi) { phi0_ += dphi; }    // phase noise: > 0 advances the DCO
  double f_dco() const { return f_dco_; }

 private:
  double f0_;
  int cb0_, fc0_;
  double kdco_hz_, kcb_hz_;
  double t0_ = 0, phi0_ = 0, f_dco_ = 0;
};

// Prescaler and counters: a count of N = 31 + div_sel DCO cycles ends in FB, div_delay later
// at the TDC; div_sel is sampled phi_sample cycles into a count and sets that count's N
// (DR-6): a carry registered at REF edge m, div_sel from edge m + 1, lengthens the count that
// ends near edge m + 2. fbcnt is the 2-bit Gray count of FB rises.
// Restart (DR-25, DR-38): while the logic's restart is high the prescaler sits in its load
// state (000, o low) and the counters in count 0 (FB high, mc low): no count ends, no FB
// edge, fbcnt holds; FB rises at the hold's entry when it was low (counts 4 to 6, from
// phi_fb_fall into a count), about restart_delay + div_delay after that rise (an estimate: band
// search reads no conversion of the hold). The release at REF_CK rise t_rel is retimed on the
// DCO: the first DCO edge after t_rel + restart_delay (e0) is the first to see it; the
// prescaler is freed 2 edges later and its o rises at e3, taking the counters from count 0 to
// count 1; counts 1 to 6 take 26 + div_sel periods. That is a count of N = 31 + div_sel begun
// at the virtual edge e(-2), and, with the DCO's edges at whole phi_dco and div_sel steady
// from the release to the count's sample,
//   FB_first = t(phi_dco = floor(phi_dco(t_rel + restart_delay)) + 30 + div_sel) + div_delay,
// one REF period after t_rel at either N. The count's div_sel is sampled phi_sample into it as
// in any count, and counts of N = 31 + div_sel follow from FB_first.
class Divider {
 public:
  void start(int n) { n_now_ = n; }
  int n_now() const { return n_now_; }
  void sample(bool div_sel) { n_now_ = 31 + (div_sel ? 1 : 0); }
  void count_end() { ++fb_count_; }
  int fbcnt() const {
    static constexpr int gray[4] = {0, 1, 3, 2};
    return gray[fb_count_ & 3];
  }

 private:
  int n_now_ = 32;
  unsigned fb_count_ = 0;
};

// Vernier TDC: x = t_fb - t_ref - dth_delay[dth] (the start edge is delayed by the dither);
// q[i] = 1 when x < threshold[i]; q reaches the logic at the REF_CK fall (retiming flops).
// Under cal_zero the zero-input mux gives x = zero_x - dth_delay[dth] whatever FB does.
// Comparator noise: each comparator reads x + n_i, n_i white, tdc_noise rms.
// Comparator memory (cmp_memory): each threshold moves memory/2 toward its comparator's last decision.
// Delay-line codes: threshold_i(ds, df) = threshold_i + m_i (tauS(ds) - tauS(fit.ds))
// - n_i (tauF(df) - tauF(fit.df)), tauS, tauF from the fit's tables (thresholds_at), taken
// again only when a code changes.
// The thresholds are kept sorted with the mask of those above each, so a conversion is a
// binary search; with noise, only the comparators within 7 sigma of x draw.
class Tdc {
 public:
  Tdc(const Fit& fit, uint64_t seed)
      : fit_(fit), ds_(fit.ds), df_(fit.df), dth_delay_(fit.dth_delay), sigma_(fit.tdc_noise), memory_(fit.cmp_memory), rng_(seed, stream_tdc) {
    sort(fit.threshold);
  }
  // the lines' codes of the conversions from now on
  void codes(int ds, int df) {
    if (ds == ds_ && df == df_) return;
    sort(thresholds_at(fit_, ds, df));
    ds_ = ds;
    df_ = df;
  }
  uint64_t q(double t_fb_ref, int dth) {
    const double x = t_fb_ref - dth_delay_[dth & 3];
    if (memory_ > 0) {
      // each comparator's latch holds its last decision: its threshold sits memory/2 above
      // its own after a 1, memory/2 below after a 0
      uint64_t q = 0;
      for (int j = 0; j < n_cmp; ++j) {
        const int i = order_[j];
        const double t = sorted_[j] + ((last_ >> i & 1) ? 0.5 : -0.5) * memory_;
        if (x + (sigma_ > 0 ? sigma_ * rng_.gauss() : 0.0) < t) q |= uint64_t{1} << i;
      }
      last_ = q;
      return q;
    }
    if (!(sigma_ > 0)) {
      // first sorted threshold above x: it and all above it read 1
      const int j = static_cast<int>(std::upper_bound(sorted_.begin(), sorted_.end(), x) - sorted_.begin());
      return above_[j];
    }
    const int lo = static_cast<int>(std::upper_bound(sorted_.begin(), sorted_.end(), x - 7 * sigma_) - sorted_.begin());
    const int hi = static_cast<int>(std::upper_bound(sorted_.begin(), sorted_.end(), x + 7 * sigma_) - sorted_.begin());
    uint64_t q = above_[hi];
    for (int j = lo; j < hi; ++j)
      if (x + sigma_ * rng_.gauss() < sorted_[j]) q |= uint64_t{1} << order_[j];
    return q;
  }

 private:
  void sort(const std::array<double, n_cmp>& threshold) {
    std::array<int, n_cmp> order{};
    for (int i = 0; i < n_cmp; ++i) order[i] = i;
    std::sort(order.begin(), order.end(), [&](int a, int b) { return threshold[a] < threshold[b]; });
    above_[n_cmp] = 0;
    for (int j = n_cmp - 1; j >= 0; --j) {
      sorted_[j] = threshold[order[j]];
      above_[j] = above_[j + 1] | uint64_t{1} << order[j];
      order_[j] = order[j];
    }
  }
  const Fit& fit_;
  int ds_, df_;
  std::array<double, n_cmp> sorted_{};
  std::array<uint64_t, n_cmp + 1> above_{};
  std::array<int, n_cmp> order_{};
  std::array<double, 4> dth_delay_;
  double sigma_;
  double memory_;
  uint64_t last_ = 0;
  Rng rng_;
};

// hatch_ctrl, Verilated; two-state, evaluated at each change of its inputs.
class Logic {
 public:
  Logic() : ctx_(new VerilatedContext), top_(new Vhatch_model_top(ctx_.get(), "hatch_model_top")) {
    top_->rst_n = 1;
    top_->eval();                      // the first through eval_step: it runs the initial settle
    top_->rst_n = 0;
    eval();
  }
  ~Logic() { top_->final(); }
  void reset(bool rst_n) {
    top_->rst_n = rst_n;
    eval();
  }
  void bus(bool pclk, bool pwrite, int addr, int data) {
    top_->pwrite = pwrite;
    top_->paddr = addr;
    top_->pwdata = data;
    top_->pclk = pclk;
    eval();
  }
  void ref_rise() {
    top_->ref_ck = 1;
    eval();
  }
  void ref_fall(uint64_t q) {
    top_->q_cmp = q;
    top_->ref_ck = 0;
    eval();
  }
  void ref_level(bool v) {             // the level at t = 0, set while the reset holds
    top_->ref_ck = v;
    eval();
  }
  void fb(int fbcnt) {
    top_->fbcnt = fbcnt;
    eval();
  }
  int cb() const { return top_->cb; }
  int fc() const { return top_->fc; }
  int ds() const { return top_->ds; }
  int df() const { return top_->df; }
  int dth() const { return top_->dth; }
  bool div_sel() const { return top_->div_sel; }
  int e_obs() const { return static_cast<int>((top_->e_obs ^ 0x200u) & 0x3FFu) - 0x200; }  // 10-bit signed
  int e_c() const { return static_cast<int>((top_->e_c ^ 0x400u) & 0x7FFu) - 0x400; }        // 11-bit signed
  bool lock() const { return top_->lock; }
  bool restart() const { return top_->restart; }
  bool cal_zero() const { return top_->cal_zero; }
  bool ready() const { return top_->ready; }
  bool cal_fail() const { return top_->cal_fail; }
  int seq() const { return top_->seq_st; }
  bool frac_on() const { return top_->frac_on; }

 private:
  void eval() { Vhatch_model_top___024root___eval(top_->rootp); }
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vhatch_model_top> top_;
};

struct BusEvent {
  double t;
  bool rst_n, pclk, pwrite;
  int addr, data;
};

// the loop bench's d_source vectors (bus_vectors): reset, three idle pclk periods, the writes
std::vector<BusEvent> bus_events(const std::vector<std::pair<int, int>>& writes) {
  std::vector<BusEvent> ev = {{t_reset, true, false, false, 0, 0}};
  double t = t_bus0;
  for (int i = 0; i < 3; ++i, t += t_pclk) {
    ev.push_back({t + t_pclk / 4, true, true, false, 0, 0});
    ev.push_back({t + 3 * t_pclk / 4, true, false, false, 0, 0});
  }
  for (const auto& w : writes) {
    ev.push_back({t, true, false, true, w.first, w.second});
    ev.push_back({t + t_pclk / 4, true, true, true, w.first, w.second});
    ev.push_back({t + 3 * t_pclk / 4, true, false, true, w.first, w.second});
    t += t_pclk;
  }
  ev.push_back({t, true, false, false, 0, 0});
  return ev;
}

// a write during the run at time t: data set up, pclk high a quarter period later, low again
void bus_write(std::vector<BusEvent>& ev, double t, int addr, int data) {
  ev.push_back({t, true, false, true, addr, data});
  ev.push_back({t + t_pclk / 4, true, true, true, addr, data});
  ev.push_back({t + 3 * t_pclk / 4, true, false, true, addr, data});
  ev.push_back({t + t_pclk, true, false, false, 0, 0});
}

// the canceller's and the switch's registers from the fit, as calibration would set them:
// CG = T_dco / LSB (Q5.8) at N = 31 + k/64, KN = f_ref / 64 / KDCO and BSTEP = KCB / KDCO (Q8.8)
void calibrated_writes(const Fit& fit, int k, std::vector<std::pair<int, int>>& w) {
  const double t_dco = 1 / ((31 + k / 64.0) * fit.f_ref);
  w.push_back({0x0B, static_cast<int>(std::lround(256 * t_dco / fit_lsb(fit)))});
  w.push_back({0x09, static_cast<int>(std::lround(256 * fit.f_ref / 64 / fit.kdco_hz))});
  w.push_back({0x0A, static_cast<int>(std::lround(256 * fit.kcb_hz / fit.kdco_hz))});
  for (auto& a : w)
    if (a.second < 0 || a.second > 0xFFFF) throw std::runtime_error("a calibrated register is beyond 16 bits");
}

// The decks' start (Stimulus::start_rise from 3 on): the preload's last CTRL write with loop_en
// cleared; `ctrl` takes CTRL with loop_en, to be written 2.5 ns after rise start_rise - 2, when
// the preload sets loop_en (--frac's own CTRL write in cycle 0, `run_ctrl`, moves there too).
std::vector<std::pair<int, int>> deck_start(std::vector<std::pair<int, int>> w, const Stimulus& s, int& run_ctrl,
                                            int& ctrl) {
  ctrl = -1;
  if (s.start_rise < 0) return w;
  if (s.start_rise < 3) throw std::runtime_error("the start rise must be 3 or later (loop_en's synchroniser)");
  if (s.cold) throw std::runtime_error("a cold start runs the sequencer: no start rise");
  if (run_ctrl >= 0) {
    ctrl = run_ctrl;
    run_ctrl = -1;
    return w;
  }
  for (auto it = w.rbegin(); it != w.rend(); ++it)
    if (it->first == 0x00) {
      if (it->second & 1) {
        ctrl = it->second;
        it->second &= ~1;
      }
      break;
    }
  return w;
}

// Fractional mode from the start: the preload's writes with frac_en, canc_en and canc_lms set
// and loop_en cleared in CTRL, KFRAC = k and the calibrated registers appended, and the DCO's
// codes for N = 31 + k/64 (cb the band nearest to fc = f_dco_fc, fc to 1/256 in FC_BASE,
// INTEG 0). The held loop takes the ratio at once; loop_en, when the preload sets it, is
// written in cycle 0 (`run_ctrl`), so the loop starts at its frequency.
std::vector<std::pair<int, int>> frac_preload(const Fit& fit, int k, int& run_ctrl) {
  if (k < 1 || k > 63) throw std::runtime_error("fractional k must be 1..63");
  const double f_target = (31 + k / 64.0) * fit.f_ref;
  const int cb = fit.f_dco_cb + static_cast<int>(std::lround((fit.f_dco - f_target) / fit.kcb_hz));
  const double fc = fit.f_dco_fc + (fit.f_dco - fit.kcb_hz * (cb - fit.f_dco_cb) - f_target) / fit.kdco_hz;
  if (cb < 0 || cb > 31 || fc < 16 || fc > 239)
    throw std::runtime_error("fractional k = " + std::to_string(k) + ": the fit's DCO needs cb = " + std::to_string(cb) +
                             ", fc = " + std::to_string(fc) + ", beyond the codes");
  auto w = fit.preload;
  bool ctrl = false, cbw = false, fcw = false;
  run_ctrl = -1;
  for (auto& a : w) {
    if (a.first == 0x00) {
      a.second |= 0x20 | 0x400 | 0x800;           // frac_en, canc_en, canc_lms
      run_ctrl = a.second & 1 ? a.second : -1;    // loop_en: from cycle 0
      a.second &= ~1;
      ctrl = true;
    }
    if (a.first == 0x01) a.second = cb, cbw = true;
    if (a.first == 0x02) a.second = static_cast<int>(std::lround(fc * 256)), fcw = true;
    if (a.first == 0x03) a.second = 0;
  }
  if (!ctrl || !cbw || !fcw) throw std::runtime_error("fractional mode: the preload must write CTRL, CB and FC_BASE");
  w.push_back({0x07, k});
  calibrated_writes(fit, k, w);
  return w;
}

// a cold start's writes: in bus order, CTRL with seq_en among them
std::vector<std::pair<int, int>> cold_writes(const Stimulus& s) {
  if (s.frac_k || s.switch_k) throw std::runtime_error("a cold start runs the sequencer's ratio, not --frac or --switch");
  bool seq_en = false;
  for (const auto& w : s.cold_writes) {
    if (w.first < 0 || w.first > 63 || w.second < 0 || w.second > 0xFFFF) throw std::runtime_error("a cold-start write is beyond the bus");
    if (w.first == 0x00) seq_en = (w.second & 0x2000) != 0;
  }
  if (!seq_en) throw std::runtime_error("a cold start's writes must leave CTRL with seq_en set");
  return s.cold_writes;
}

}  // namespace

struct Pll::Impl {
  const uint64_t seed;                 // of every random source
  const Fit fit;
  RefSource ref;
  Dco dco;
  Divider div;
  Tdc tdc;
  Logic logic;
  DcoNoise dco_noise;
  Rng div_rng;

  const bool cold;                     // cold start: the stimulus's writes, the DCO from a count's start
  const int cycle0_rise;               // cycle 0's REF_CK rise after the reset release (0: the first)
  int frac_run_ctrl = -1;              // --frac: CTRL with loop_en, written in cycle 0
  int deck_ctrl = -1;                  // start_rise: CTRL with loop_en, written after rise start_rise - 2
  std::vector<BusEvent> bus;
  size_t next_bus = 0, preload_end = 0;
  double t_bus = 0;                    // next register-bus event

  long kr = 0, kf = 0;                 // next REF_CK rise and fall
  long k_first = 0;                    // first rise after the reset release
  double t_rise = never, t_fall = never;
  double t_cross = never;              // the DCO ends the count
  double t_sample = never;             // the counters sample div_sel
  double t_fb_pending = never;         // FB reaches the logic
  bool dco_on = false, sampled = false;
  bool held = false;                   // restart: prescaler and counters in their load state
  double t_fb_last = -never, t_fb_prev = -never;
  int n_fb_last = 0, n_fb_prev = 0;    // N of the counts that ended in them
  double t_ref_last = 0;
  int dth_last = 0;
  int ds_conv = 0, df_conv = 0;        // the lines' codes and cal_zero of the last rise's conversion
  bool zero_conv = false, conv_on = false;
  double t_now = 0;
  double fb_jitter = 0;                // this count's FB jitter
  double t_kick = 0;                   // the DCO's noise is kicked in up to here
  int64_t dco_count = 0;               // DCO cycles in the counts ended so far
  int64_t count_at_rise = 0;           // and the DCO phase at the last ideal rise
  double phi_at_rise = 0;

  long fb_evals = 0;
  Cycle rec{};                         // the cycle being completed: its conversion and codes
  bool have_rec = false;
  Cycle rec2{};                        // the cycle before: waits for its e_obs and e_c (rise k + 2)
  bool have_rec2 = false;

  Impl(const Fit& f, const Stimulus& s, uint64_t seed_)
      : seed(seed_), fit(f), ref(f, seed), dco(f), tdc(fit, seed), dco_noise(f, seed), div_rng(seed, stream_div),
        cold(s.cold), cycle0_rise(s.start_rise < 0 ? cycle0_default : s.start_rise),
        bus(bus_events(deck_start(s.cold ? cold_writes(s) : s.frac_k ? frac_preload(f, s.frac_k, frac_run_ctrl) : f.preload,
                                  s, frac_run_ctrl, deck_ctrl))) {
    preload_end = bus.size();
    k_first = ref.first_after(t_reset);
    if (deck_ctrl >= 0)                // loop_en as the decks write it: 2.5 ns after rise start_rise - 2
      bus_write(bus, std::max(ref.t_ideal(k_first + cycle0_rise - 2) + 2.5e-9, bus.back().t + t_pclk / 4), 0x00, deck_ctrl);
    if (s.phase_step != 0 || s.freq_step_ppm != 0) {
      if (!(s.step_at > 0)) throw std::runtime_error("the step must come after cycle 0's REF_CK rise");
      ref.step(ref.t_ref(k_first + cycle0_rise) + s.step_at / fit.f_ref, s.phase_step, s.freq_step_ppm);
    }
    std::vector<Stimulus::Write> writes = s.writes;
    if (s.frac_k && frac_run_ctrl >= 0) writes.insert(writes.begin(), {0, 0x00, frac_run_ctrl});
    if (s.switch_k) {
      if (s.frac_k) throw std::runtime_error("a mode switch starts from the preload's integer mode, not --frac");
      if (s.switch_k < 1 || s.switch_k > 63) throw std::runtime_error("the switch's k must be 1..63");
      if (!(s.switch_in >= 0 && s.switch_out > s.switch_in)) throw std::runtime_error("the switch back must come after the switch in");
      int ctrl = -1;
      for (const auto& a : f.preload)
        if (a.first == 0x00) ctrl = a.second;
      if (ctrl < 0) throw std::runtime_error("a mode switch needs CTRL in the preload");
      std::vector<std::pair<int, int>> in;
      calibrated_writes(f, s.switch_k, in);
      in.push_back({0x07, s.switch_k});
      in.push_back({0x00, ctrl | 0x20 | 0x400 | 0x800 | 0x1000});   // frac_en, canc_en, canc_lms, band_auto
      std::vector<Stimulus::Write> sw;
      for (const auto& a : in) sw.push_back({s.switch_in, a.first, a.second});
      sw.push_back({s.switch_out, 0x00, (ctrl & ~0x20) | 0x400 | 0x800 | 0x1000});
      for (const auto& w : sw) {
        auto at = std::upper_bound(writes.begin(), writes.end(), w.cycle,
                                   [](long c, const Stimulus::Write& x) { return c < x.cycle; });
        writes.insert(at, w);
      }
    }
    long last = -1;
    for (const auto& w : writes) {
      if (w.cycle < 0 || w.cycle < last) throw std::runtime_error("run writes must come in cycle order, from cycle 0");
      if (w.addr < 0 || w.addr > 63 || w.data < 0 || w.data > 0xFFFF) throw std::runtime_error("a run write is beyond the bus");
      last = w.cycle;
      // two writes in one cycle go one pclk period apart
      const double t = ref.t_ideal(k_first + cycle0_rise + w.cycle) + 2.5e-9;
      bus_write(bus, std::max(t, bus.back().t + t_pclk / 4), w.addr, w.data);
    }
    t_bus = bus.front().t;
    kr = ref.first_after(0);
    kf = kr;
    while (ref.t_fall(kf - 1) > 0) --kf;
    t_rise = ref.t_ref(kr);
    t_fall = ref.t_fall(kf);
    logic.ref_level(kf < kr);           // high at t = 0 when a fall comes first
  }

  // the DCO starts when the preload is written: f from the logic's codes, phase such that
  // FB meets cycle 0's REF_CK rise fb_offset late, N from div_sel
  void start_dco(double t) {
    if (!cold && (logic.ds() != fit.ds || logic.df() != fit.df) && fit.line_s.empty())
      throw std::runtime_error("the preload sets ds = " + std::to_string(logic.ds()) + ", df = " +
                               std::to_string(logic.df()) + "; the fit's thresholds hold at ds = " +
                               std::to_string(fit.ds) + ", df = " + std::to_string(fit.df));
    div.start(logic.div_sel() ? 32 : 31);
    const double f = dco.f(logic.cb(), logic.fc());
    const double t_c0 = ref.t_ref(k_first + cycle0_rise) + fit.fb_offset - fit.div_delay;
    const double n = div.n_now();
    double phi = 0;                    // cold: a count starts with the DCO
    if (!cold) {
      phi = std::fmod(-(t_c0 - t) * f, n);
      if (phi < 0) phi += n;
    }
    dco.start(t, phi, logic.cb(), logic.fc());
    dco_on = true;
    t_kick = t;
    fb_jitter = fit.div_jitter > 0 ? fit.div_jitter * div_rng.gauss() : 0;
    sampled = phi >= phi_sample;
    schedule_dco();
  }

  // the counters' restart at the rise at t (the Divider's comment): held from a rise that raises
  // it, FB rising then if it was low; at the release a count of 31 + div_sel begins at the
  // virtual edge floor(phi(t + restart_delay)) - 1, sampled as any count
  void restart_at(double t) {
    if (logic.restart() == held) return;
    held = !held;
    if (held) {
      sampled = true;                  // no div_sel sample in a held count
      if (dco.phi(t + fit.restart_delay) >= phi_fb_fall) {
        t_fb_prev = t_fb_last;
        t_fb_last = t + fit.restart_delay + fit.div_delay;
        n_fb_prev = n_fb_last;
        n_fb_last = 0;                 // no count ended in it
        t_fb_pending = t_fb_last;
        div.count_end();
      }
    } else {
      const double d = std::floor(dco.phi(t + fit.restart_delay)) - 1;
      dco.rebase(d);
      dco_count += static_cast<int64_t>(d);
      sampled = dco.phi(t) >= phi_sample;
    }
  }

  // (a noise kick that takes the phase past a boundary makes that event now)
  void schedule_dco() {
    if (held) {
      t_cross = t_sample = never;
      return;
    }
    t_cross = std::max(t_now, dco.time_at(div.n_now()));
    t_sample = sampled ? never : std::max(t_now, dco.time_at(phi_sample));
  }

  void on_rise(double t) {
    dth_last = logic.dth();            // the start edge's delay: dth changes on falls only
    logic.ref_rise();
    // this conversion's line codes and zero-input mux, as the logic sets them at this rise
    ds_conv = logic.ds();
    df_conv = logic.df();
    zero_conv = logic.cal_zero();
    conv_on = dco_on;
    t_ref_last = t;
    if (dco_on) {
      dco.tune(t, logic.cb(), logic.fc());
      restart_at(t);
      schedule_dco();
    }
  }

  // DCO cycles from the last ideal rise to ideal rise k (this rise, at t, less the reference's
  // jitter and step): the DCO's phase against the clock's own time base
  // The output chain (clkdiv2, clkbuf) delays the sampling clock's edge near ideal rise k by o_k,
  // white: the clock's phase there is phi_dco - f_dco o_k. A white edge jitter sigma_clk spreads
  // over 0..f_clk / 2; sampled once a REF cycle all of a sample's variance lands in 0..f_ref / 2,
  // so each sample carries the clock's in-band share:
  //   o_k = sigma_clk sqrt(f_ref / f_clk) g_k,   f_clk = f_dco / 2
  double clk_delay(long k) const {
    if (!(fit.clk_jitter > 0)) return 0;
    return fit.clk_jitter * std::sqrt(fit.f_ref / (fit.f_dco / 2)) * gauss_at(seed, stream_clk, k);
  }
  double dco_cycles_to(long k, double t) {
    const double phi = dco.phi(t) - dco.f_dco() * (t - ref.t_ideal(k)) - dco.f_dco() * clk_delay(k);
    const double n = static_cast<double>(dco_count - count_at_rise) + (phi - phi_at_rise);
    count_at_rise = dco_count;
    phi_at_rise = phi;
    return n;
  }

  void on_fall() {
    // conversion of the last rise, with the nearest FB edge (the next one as the DCO runs now)
    double best = t_fb_last;
    int n_best = n_fb_last;
    if (std::fabs(t_fb_prev - t_ref_last) < std::fabs(best - t_ref_last)) best = t_fb_prev, n_best = n_fb_prev;
    if (dco_on && std::fabs(t_cross + fit.div_delay + fb_jitter - t_ref_last) < std::fabs(best - t_ref_last))
      best = t_cross + fit.div_delay + fb_jitter, n_best = div.n_now();
    const double x = best - t_ref_last;
    double x_conv = std::isfinite(x) ? x : never;
    if (conv_on) {
      tdc.codes(ds_conv, df_conv);
      if (zero_conv) {
        if (!fit.has_zero_x) throw std::runtime_error("a conversion under cal_zero, and the fit gives no zero_x_ps");
        x_conv = fit.zero_x;
      }
    }
    logic.ref_fall(tdc.q(x_conv, dth_last));
    if (have_rec && rec.t_ref == t_ref_last) {
      rec.t_fb_ref = x;
      rec.n_div = n_best;
    }
  }

  void on_cross(double t) {
    t_fb_prev = t_fb_last;
    t_fb_last = t + fit.div_delay + fb_jitter;
    n_fb_prev = n_fb_last;
    n_fb_last = div.n_now();
    t_fb_pending = t_fb_last;
    if (fit.div_jitter > 0) fb_jitter = fit.div_jitter * div_rng.gauss();
    dco_count += div.n_now();
    dco.rebase(div.n_now());
    div.count_end();
    sampled = false;
    schedule_dco();
  }

  Cycle next() {
    for (;;) {
      const double t = std::min(std::min(std::min(t_bus, t_rise), std::min(t_fall, t_cross)),
                                std::min(t_sample, t_fb_pending));
      if (!std::isfinite(t)) throw std::runtime_error("no event left");
      t_now = t;
      if (t == t_bus) {
        const BusEvent& b = bus[next_bus++];
        logic.reset(b.rst_n);
        logic.bus(b.pclk, b.pwrite, b.addr, b.data);
        t_bus = next_bus < bus.size() ? bus[next_bus].t : never;
        if (next_bus == preload_end) start_dco(t);
      } else if (t == t_cross) {
        on_cross(t);
      } else if (t == t_sample) {
        div.sample(logic.div_sel());
        sampled = true;
        schedule_dco();                 // the count's end, from its N
      } else if (t == t_fb_pending) {
        t_fb_pending = never;
        logic.fb(div.fbcnt());
        ++fb_evals;
      } else if (t == t_fall) {
        on_fall();
        t_fall = ref.t_fall(++kf);
      } else {
        const long k = kr - k_first - cycle0_rise;   // cycle of this rise
        if (dco_on && dco_noise.on()) {              // the DCO's noise up to this rise
          dco.kick(dco_noise.kick(t - t_kick));
          t_kick = t;
          schedule_dco();
        }
        const double cycles = dco_on && k >= 0 ? dco_cycles_to(kr, t) : 0;   // before the new codes
        on_rise(t);
        t_rise = ref.t_ref(++kr);
        Cycle done{};
        // three cycles of latency: conversion k's q is registered raw at rise k + 1, its e_obs
        // and e_c at rise k + 2; the cycle's other fields are read at rise k + 1
        const bool complete = have_rec2 && k == rec2.k + 2;
        if (complete) {
          done = rec2;
          done.e_obs = logic.e_obs();  // registered at this rise from the conversion two rises back
          done.e_c = logic.e_c();
          have_rec2 = false;
        }
        if (have_rec && k == rec.k + 1) {
          rec2 = rec;
          rec2.dco_cycles = cycles;
          rec2.lock = logic.lock();
          rec2.frac_on = logic.frac_on();
          rec2.ready = logic.ready();
          rec2.cal_fail = logic.cal_fail();
          rec2.seq = logic.seq();
          have_rec2 = true;
          have_rec = false;
        }
        if (k >= 0) {
          if (!dco_on) throw std::runtime_error("cycle 0 comes before the preload is written");
          rec = Cycle{};
          rec.k = k;
          rec.t_ref = t;
          rec.fc = logic.fc();
          rec.f_dco = dco.f_dco();
          rec.div_sel = logic.div_sel();
          rec.cb = logic.cb();
          rec.ds = ds_conv;
          rec.df = df_conv;
          rec.zero = zero_conv;
          rec.restart = logic.restart();
          rec.t_fb_ref = never;
          have_rec = true;
        }
        if (complete) return done;
      }
    }
  }
};

Pll::Pll(const Fit& fit, const Stimulus& stim, uint64_t seed) : impl_(new Impl(fit, stim, seed)) {}
Pll::~Pll() = default;
Cycle Pll::next() { return impl_->next(); }
long Pll::fb_edges() const { return impl_->fb_evals; }

}  // namespace hatch
