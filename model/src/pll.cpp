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
constexpr int cycle0_rise = 3;   // cycle 0: the fourth REF_CK rise after the reset release

// Divider: div_sel is sampled when the program count reaches 4, four prescaler periods of
// 5 DCO cycles into a count, and sets the next count's modulus (DR-6).
constexpr double phi_sample = 20;

// Reference source and buffer.
//   phi_ref(t) = f_ref (t - ref_delay)                                       t < t_step
//              = f_ref (t - ref_delay - phase_step) + f_ref dppm (t - t_step)  t >= t_step
//   t_ref(k)   = (phi_ref = k) + refbuf_delay
class RefSource {
 public:
  RefSource(const Fit& fit)
      : f_ref_(fit.f_ref), t_ref_(1 / fit.f_ref), delay_(fit.ref_delay), buf_(fit.refbuf_delay) {}

  void step(double t_step, double phase_step, double freq_step_ppm) {
    t_step_ = t_step;
    phase_step_ = phase_step;
    dppm_ = freq_step_ppm * 1e-6;
  }
  double t_ref(long k) const {
    double t = k * t_ref_ + delay_;
    if (t >= t_step_) t = std::max(t_step_, (t + phase_step_ + dppm_ * t_step_) / (1 + dppm_));
    return t + buf_;
  }
  double t_fall(long k) const { return t_ref(k) + 0.5 * t_ref_; }
  // first k with t_ref(k) > t
  long first_after(double t) const {
    long k = static_cast<long>(std::floor((t - buf_ - delay_) * f_ref_)) - 1;
    while (t_ref(k) <= t) ++k;
    return k;
  }

 private:
  double f_ref_, t_ref_, delay_, buf_;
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
  double f_dco() const { return f_dco_; }

 private:
  double f0_;
  int cb0_, fc0_;
  double kdco_hz_, kcb_hz_;
  double t0_ = 0, phi0_ = 0, f_dco_ = 0;
};

// Prescaler and counters: a count of N = 31 + div_sel DCO cycles ends in FB, div_delay later
// at the TDC; div_sel is sampled phi_sample cycles into a count for the next one (DR-6).
// fbcnt is the 2-bit Gray count of FB.
class Divider {
 public:
  void start(int n) { n_now_ = n_next_ = n; }
  int n_now() const { return n_now_; }
  void sample(bool div_sel) { n_next_ = 31 + (div_sel ? 1 : 0); }
  void count_end() {
    n_now_ = n_next_;
    ++fb_count_;
  }
  int fbcnt() const {
    static constexpr int gray[4] = {0, 1, 3, 2};
    return gray[fb_count_ & 3];
  }

 private:
  int n_now_ = 32, n_next_ = 32;
  unsigned fb_count_ = 0;
};

// Vernier TDC: x = t_fb - t_ref - dth t_dth (the start edge is delayed by the dither);
// q[i] = 1 when x < threshold[i]; q reaches the logic at the REF_CK fall (retiming flops).
// The thresholds are kept sorted with the mask of those above each, so a conversion is a
// binary search.
class Tdc {
 public:
  Tdc(const Fit& fit) : t_dth_(fit.t_dth) {
    std::array<int, n_cmp> order{};
    for (int i = 0; i < n_cmp; ++i) order[i] = i;
    std::sort(order.begin(), order.end(), [&](int a, int b) { return fit.threshold[a] < fit.threshold[b]; });
    above_[n_cmp] = 0;
    for (int j = n_cmp - 1; j >= 0; --j) {
      sorted_[j] = fit.threshold[order[j]];
      above_[j] = above_[j + 1] | uint64_t{1} << order[j];
    }
  }
  uint64_t q(double t_fb_ref, int dth) const {
    const double x = t_fb_ref - dth * t_dth_;
    // first sorted threshold above x: it and all above it read 1
    const int j = static_cast<int>(std::upper_bound(sorted_.begin(), sorted_.end(), x) - sorted_.begin());
    return above_[j];
  }

 private:
  std::array<double, n_cmp> sorted_{};
  std::array<uint64_t, n_cmp + 1> above_{};
  double t_dth_;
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

}  // namespace

struct Pll::Impl {
  const Fit fit;
  RefSource ref;
  Dco dco;
  Divider div;
  Tdc tdc;
  Logic logic;

  std::vector<BusEvent> bus;
  size_t next_bus = 0;
  double t_bus = 0;                    // next register-bus event

  long kr = 0, kf = 0;                 // next REF_CK rise and fall
  long k_first = 0;                    // first rise after the reset release
  double t_rise = never, t_fall = never;
  double t_cross = never;              // the DCO ends the count
  double t_sample = never;             // the counters sample div_sel
  double t_fb_pending = never;         // FB reaches the logic
  bool dco_on = false, sampled = false;
  double t_fb_last = -never, t_fb_prev = -never;
  int n_fb_last = 0, n_fb_prev = 0;    // N of the counts that ended in them
  double t_ref_last = 0;
  int dth_last = 0;

  long fb_evals = 0;
  Cycle rec{};                         // the cycle being completed
  bool have_rec = false;

  Impl(const Fit& f, const Stimulus& s) : fit(f), ref(f), dco(f), tdc(f), bus(bus_events(f.preload)) {
    k_first = ref.first_after(t_reset);
    if (s.phase_step != 0 || s.freq_step_ppm != 0) {
      if (!(s.step_at > 0)) throw std::runtime_error("the step must come after cycle 0's REF_CK rise");
      ref.step(ref.t_ref(k_first + cycle0_rise) + s.step_at / fit.f_ref, s.phase_step, s.freq_step_ppm);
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
    if (logic.ds() != fit.ds || logic.df() != fit.df)
      throw std::runtime_error("the preload sets ds = " + std::to_string(logic.ds()) + ", df = " +
                               std::to_string(logic.df()) + "; the fit's thresholds hold at ds = " +
                               std::to_string(fit.ds) + ", df = " + std::to_string(fit.df));
    div.start(logic.div_sel() ? 32 : 31);
    const double f = dco.f(logic.cb(), logic.fc());
    const double t_c0 = ref.t_ref(k_first + cycle0_rise) + fit.fb_offset - fit.div_delay;
    const double n = div.n_now();
    double phi = std::fmod(-(t_c0 - t) * f, n);
    if (phi < 0) phi += n;
    dco.start(t, phi, logic.cb(), logic.fc());
    dco_on = true;
    sampled = phi >= phi_sample;
    schedule_dco();
  }

  void schedule_dco() {
    t_cross = dco.time_at(div.n_now());
    t_sample = sampled ? never : dco.time_at(phi_sample);
  }

  void on_rise(double t) {
    dth_last = logic.dth();            // the start edge's delay: dth changes on falls only
    logic.ref_rise();
    t_ref_last = t;
    if (dco_on) {
      dco.tune(t, logic.cb(), logic.fc());
      schedule_dco();
    }
  }

  void on_fall() {
    // conversion of the last rise, with the nearest FB edge (the next one as the DCO runs now)
    double best = t_fb_last;
    int n_best = n_fb_last;
    if (std::fabs(t_fb_prev - t_ref_last) < std::fabs(best - t_ref_last)) best = t_fb_prev, n_best = n_fb_prev;
    if (dco_on && std::fabs(t_cross + fit.div_delay - t_ref_last) < std::fabs(best - t_ref_last))
      best = t_cross + fit.div_delay, n_best = div.n_now();
    const double x = best - t_ref_last;
    logic.ref_fall(tdc.q(std::isfinite(x) ? x : never, dth_last));
    if (have_rec && rec.t_ref == t_ref_last) {
      rec.t_fb_ref = x;
      rec.n_div = n_best;
    }
  }

  void on_cross(double t) {
    t_fb_prev = t_fb_last;
    t_fb_last = t + fit.div_delay;
    n_fb_prev = n_fb_last;
    n_fb_last = div.n_now();
    t_fb_pending = t_fb_last;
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
      if (t == t_bus) {
        const BusEvent& b = bus[next_bus++];
        logic.reset(b.rst_n);
        logic.bus(b.pclk, b.pwrite, b.addr, b.data);
        t_bus = next_bus < bus.size() ? bus[next_bus].t : never;
        if (next_bus == bus.size()) start_dco(t);
      } else if (t == t_cross) {
        on_cross(t);
      } else if (t == t_sample) {
        div.sample(logic.div_sel());
        sampled = true;
        t_sample = never;
      } else if (t == t_fb_pending) {
        t_fb_pending = never;
        logic.fb(div.fbcnt());
        ++fb_evals;
      } else if (t == t_fall) {
        on_fall();
        t_fall = ref.t_fall(++kf);
      } else {
        on_rise(t);
        const long k = kr - k_first - cycle0_rise;   // cycle of this rise
        t_rise = ref.t_ref(++kr);
        Cycle done{};
        const bool complete = have_rec && k == rec.k + 1;
        if (complete) {
          done = rec;
          done.e_obs = logic.e_obs();  // registered at this rise from the last conversion
        }
        if (k >= 0) {
          if (!dco_on) throw std::runtime_error("cycle 0 comes before the preload is written");
          rec = Cycle{};
          rec.k = k;
          rec.t_ref = t;
          rec.fc = logic.fc();
          rec.f_dco = dco.f_dco();
          rec.div_sel = logic.div_sel();
          rec.t_fb_ref = never;
          have_rec = true;
        }
        if (complete) return done;
      }
    }
  }
};

Pll::Pll(const Fit& fit, const Stimulus& stim) : impl_(new Impl(fit, stim)) {}
Pll::~Pll() = default;
Cycle Pll::next() { return impl_->next(); }
long Pll::fb_edges() const { return impl_->fb_evals; }

}  // namespace hatch
