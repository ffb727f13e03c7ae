// The model's tests: the fit file's failures, the open loop's phase ramp, a phase step and a
// frequency step in closed loop against the linear loop of the logic's PI gains. Run from the
// project's root (make model-test); prints one line a check and exits 1 on any failure.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "hatch/pll.hpp"

namespace {

int failures = 0, checks = 0;

void check(bool ok, const std::string& what) {
  ++checks;
  std::printf("%s  %s\n", ok ? "ok  " : "FAIL", what.c_str());
  if (!ok) ++failures;
}

std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::ostringstream s;
  s << in.rdbuf();
  return s.str();
}

// the error message of reading a fit, or "" when it reads
std::string fit_error(const std::string& path_or_text, bool is_text = false) {
  try {
    if (is_text) hatch::Fit::parse(path_or_text, "case");
    else hatch::Fit::read(path_or_text);
  } catch (const hatch::FitError& e) {
    return e.what();
  }
  return "";
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

std::vector<hatch::Cycle> run(const hatch::Fit& fit, const hatch::Stimulus& stim, int cycles) {
  hatch::Pll pll(fit, stim);
  std::vector<hatch::Cycle> out;
  for (int k = 0; k < cycles; ++k) out.push_back(pll.next());
  return out;
}

// ---------------------------------------------------------------- fit file

void test_fit_file() {
  const std::string dir = "tests/cases/";
  check(fit_error(dir + "fit_nominal.fit").empty(), "fit: the nominal fit reads");
  check(has(fit_error(dir + "no_such.fit"), "can't read"), "fit: a missing file fails");
  check(has(fit_error(dir + "fit_empty.fit"), "field corner: missing"), "fit: an empty file fails on its first field");
  check(has(fit_error(dir + "fit_missing_kdco.fit"), "field kdco_hz: missing"), "fit: a missing field is named");
  check(has(fit_error(dir + "fit_garbled_f_dco.fit"), "field f_dco_hz: '3.2e9x' is not a finite number"),
        "fit: a garbled number is named");
  check(has(fit_error(dir + "fit_no_equals.fit"), "not 'name = value'"), "fit: a line without '=' fails");
  check(has(fit_error(dir + "fit_truncated.fit"), "not 'name = value'"), "fit: a truncated file fails");
  check(has(fit_error(dir + "fit_garbled_preload.fit"), "field preload: '0x01-13' is not ADDRESS:DATA"),
        "fit: a garbled preload write is named");

  // every field of the nominal fit, removed in turn, is named as missing
  const std::string nominal = slurp(dir + "fit_nominal.fit");
  const char* required[] = {"corner", "f_ref_hz", "ref_delay_ps", "refbuf_delay_ps", "div_delay_ps",
                            "fb_offset_ps", "f_dco_hz", "f_dco_cb", "f_dco_fc", "kdco_hz", "kcb_hz",
                            "tau_s_ps", "tau_f_ps", "t_dth_ps", "ds", "df", "preload"};
  int named = 0;
  for (const char* field : required) {
    std::istringstream in(nominal);
    std::string text;
    for (std::string line; std::getline(in, line);)
      if (line.rfind(std::string(field) + " ", 0) != 0) text += line + "\n";
    if (has(fit_error(text, true), std::string("field ") + field + ": missing")) ++named;
    else std::printf("      removing %s gave: '%s'\n", field, fit_error(text, true).c_str());
  }
  check(named == 17, "fit: each of the 17 required fields, removed, is named as missing");

  check(has(fit_error(nominal + "kdco_hz = 1e5\n", true), "kdco_hz repeated"), "fit: a repeated field fails");
  check(has(fit_error(nominal + "kdco = 1e5\n", true), "unknown field kdco"), "fit: an unknown field fails");
  check(has(fit_error(nominal + "thresholds_ps = 1 2 3\n", true), "give one"),
        "fit: thresholds_ps with tau_s_ps and tau_f_ps fails");
  check(has(fit_error(nominal + "cmp_offset_ps = 1 2 3\n", true), "field cmp_offset_ps: 3 values, not 52"),
        "fit: a short offset list is named");
  check(has(fit_error(nominal + "cmp_offset_ps = " + std::string(51 * 2, ' ') + "\n", true), "no value"),
        "fit: an empty offset list fails");
  {
    std::string swapped = nominal;
    swapped.replace(swapped.find("tau_f_ps        = 60"), 20, "tau_f_ps        = 90");
    check(has(fit_error(swapped, true), "field tau_f_ps: not below tau_s_ps"), "fit: tau_f above tau_s fails");
  }
  {
    std::string neg = nominal;
    neg.replace(neg.find("kdco_hz         = 130e3"), 23, "kdco_hz         = -130e3");
    check(has(fit_error(neg, true), "field kdco_hz: must be above 0"), "fit: a negative KDCO fails");
    neg = nominal;
    neg.replace(neg.find("div_delay_ps    = 350"), 21, "div_delay_ps    = -350");
    check(has(fit_error(neg, true), "field div_delay_ps: must not be negative"), "fit: a negative delay fails");
    neg = nominal;
    neg.replace(neg.find("fb_offset_ps    = 2.0"), 21, "fb_offset_ps    = 5000");
    check(has(fit_error(neg, true), "field fb_offset_ps: beyond half a REF period"), "fit: fb_offset beyond T_ref / 2 fails");
  }
  {
    std::string text;
    for (int i = 0; i < 52; ++i) text += std::to_string(15 * (i - 16)) + " ";
    std::string table = nominal;
    table.replace(table.find("tau_s_ps"), 0, "#");
    table.replace(table.find("tau_f_ps"), 0, "#");
    const hatch::Fit fit = hatch::Fit::parse(table + "thresholds_ps = " + text + "\n");
    check(std::fabs(fit.threshold[51] - 15 * 35 * 1e-12) < 1e-18 && std::fabs(fit.threshold[0] + 240e-12) < 1e-18,
          "fit: thresholds_ps gives each comparator's threshold in q order");
  }
  {
    const hatch::Fit fit = hatch::Fit::read(dir + "fit_nominal.fit");
    const auto map = hatch::comparator_map();
    bool ok = true;
    for (int i = 0; i < hatch::n_cmp; ++i)
      ok = ok && std::fabs(fit.threshold[i] - (map[i].m * 75e-12 - map[i].n * 60e-12)) < 1e-18;
    check(ok, "fit: thresholds are m tauS - n tauF on the comparator map");
    std::string off;
    for (int i = 0; i < 52; ++i) off += (i == 7 ? "-2.5 " : "0 ");
    const hatch::Fit with = hatch::Fit::parse(nominal + "cmp_offset_ps = " + off + "\n");
    check(std::fabs(with.threshold[7] - fit.threshold[7] + 2.5e-12) < 1e-18 && with.threshold[8] == fit.threshold[8],
          "fit: cmp_offset_ps adds to its comparator only");
  }
  try {
    run(hatch::Fit::read(dir + "fit_wrong_df.fit"), {}, 1);
    check(false, "model: a fit whose df the preload does not set fails");
  } catch (const std::exception& e) {
    check(has(e.what(), "df = 324; the fit's thresholds hold at ds = 197, df = 300"),
          "model: a fit whose df the preload does not set fails");
  }
}

// ---------------------------------------------------------------- open loop

void test_open_loop() {
  const hatch::Fit fit = hatch::Fit::read("tests/cases/fit_open_loop.fit");
  const auto c = run(fit, {}, 60);
  const double t_ref = 1 / fit.f_ref;
  const double slope = 32 / fit.f_dco - t_ref;        // x[k+1] - x[k] with the loop held
  check(std::fabs(slope + 0.99990e-12) < 1e-16, "open loop: the expected ramp is -0.99990 ps a cycle");
  double worst_x = 0, worst_t = 0, worst_e = 0;
  bool fc_held = true;
  for (const auto& cy : c) {
    worst_x = std::max(worst_x, std::fabs(cy.t_fb_ref - (fit.fb_offset + cy.k * slope)));
    worst_t = std::max(worst_t, std::fabs(cy.t_ref - (fit.ref_delay + fit.refbuf_delay + (cy.k + 3) * t_ref)));
    // e_obs is the middle of the LSB/4 bin the dithered conversion found: within LSB/2 of x
    worst_e = std::max(worst_e, std::fabs(cy.e_obs * 15e-12 / 4 - cy.t_fb_ref));
    fc_held = fc_held && cy.fc == 128 && cy.f_dco == fit.f_dco;
  }
  check(c.front().k == 0 && c.back().k == 59, "open loop: cycles 0 to 59 in order");
  check(worst_x < 1e-16, "open loop: t_fb - t_ref follows the ramp within 0.0001 ps (worst " +
                             std::to_string(worst_x * 1e12) + " ps)");
  check(worst_t < 1e-16, "open loop: t_ref = ref_delay + refbuf_delay + (k + 3) T_ref, cycle 0 the fourth rise");
  check(worst_e <= 7.5e-12 + 1e-16, "open loop: e_obs within LSB/2 of t_fb - t_ref (worst " +
                                        std::to_string(worst_e * 1e12) + " ps)");
  check(fc_held, "open loop: fc and f_dco held at the preload");

  // a reference rise just before the reset release is not counted: cycle 0 moves one period on
  hatch::Fit early = fit;
  early.ref_delay = 0.1e-9 - fit.refbuf_delay;      // rises at 0.1 ns + k T_ref
  const auto e = run(early, {}, 1);
  check(std::fabs(e[0].t_ref - (0.1e-9 + 4 * t_ref)) < 1e-16, "open loop: a rise before 0.2 ns is not counted");
}

// the comparators' memory (cmp_memory_ps): with x falling 0.9999 ps a cycle, no dither and one
// configuration, every comparator starts at 0 and turns 1 at x < threshold - memory / 2, so a
// memory of 6 x 0.9999 ps reads each conversion as the memoryless TDC read the one 3 cycles before
void test_memory() {
  hatch::Fit fit = hatch::Fit::read("tests/cases/fit_open_loop.fit");
  for (auto& w : fit.preload)
    if (w.first == 0x00) w.second = 0x0050;          // CTRL: bias_en nsel (no dither, no modulator)
  const auto plain = run(fit, {}, 60);
  hatch::Fit mem = fit;
  mem.cmp_memory = 6 * 0.99990e-12;
  const auto held = run(mem, {}, 60);
  bool shifted = true;
  int changes = 0;
  for (int k = 3; k < 60; ++k) {
    shifted = shifted && held[k].e_obs == plain[k - 3].e_obs;
    changes += plain[k].e_obs != plain[k - 1].e_obs;
  }
  check(changes >= 3, "memory: the memoryless TDC's reading changes at least 3 times over the ramp (" +
                          std::to_string(changes) + ")");
  check(shifted, "memory: with 6 x 0.9999 ps each conversion reads as the memoryless TDC's 3 cycles before");
  bool never_below = true, once_above = false;
  for (int k = 0; k < 60; ++k) {
    never_below = never_below && held[k].e_obs >= plain[k].e_obs;
    once_above = once_above || held[k].e_obs > plain[k].e_obs;
  }
  check(never_below && once_above, "memory: a comparator that last read 0 needs x memory / 2 below its threshold "
                                   "(the reading lags the falling ramp, never leads it)");
  const std::string nominal = slurp("tests/cases/fit_nominal.fit");
  check(std::fabs(hatch::Fit::parse(nominal + "cmp_memory_ps = 6.5\n").cmp_memory - 6.5e-12) < 1e-24,
        "memory: cmp_memory_ps read in ps");
  check(has(fit_error(nominal + "cmp_memory_ps = -1\n", true), "cmp_memory_ps"), "memory: a negative memory is refused by name");
  check(has(fit_error(nominal + "cmp_memory_ps = 6x\n", true), "cmp_memory_ps"), "memory: a garbled memory is refused by name");
}

// the divider: N from div_sel as sampled in the count (DR-6)
void test_divider() {
  // integer mode, nsel = 0: N = 31, and at 3.1 GHz FB keeps its phase
  hatch::Fit fit = hatch::Fit::read("tests/cases/fit_open_loop.fit");
  fit.f_dco = 3.1e9;
  fit.preload[0].second = 0x0016;                      // CTRL without nsel and loop_en
  auto c = run(fit, {}, 20);
  bool held = true;
  for (const auto& cy : c) held = held && cy.n_div == 31 && std::fabs(cy.t_fb_ref - fit.fb_offset) < 1e-16;
  check(held, "divider: nsel = 0 divides by 31, FB's phase held at 3.1 GHz");

  // fractional mode, k = 5, loop held: x[k] - x[k-1] = N[k] / f_dco - T_ref, N[k + 1] = 31 + div_sel[k]
  fit = hatch::Fit::read("tests/cases/fit_frac_open_loop.fit");
  c = run(fit, {}, 200);
  double worst = 0;
  int late = 0, n_sum = 0;
  for (int k = 1; k < 200; ++k) worst = std::max(worst, std::fabs(c[k].t_fb_ref - c[k - 1].t_fb_ref - (c[k].n_div / fit.f_dco - 10e-9)));
  for (int k = 0; k + 1 < 200; ++k) late += c[k + 1].n_div == 31 + c[k].div_sel;
  for (int k = 100; k < 164; ++k) n_sum += c[k].n_div;
  check(worst < 1e-16, "divider: fractional, each FB period is N / f_dco (worst " + std::to_string(worst * 1e12) + " ps)");
  {
    hatch::Pll pll(hatch::Fit::read("tests/cases/fit_nominal.fit"), {});
    for (int k = 0; k < 10; ++k) pll.next();
    const long before = pll.fb_edges();
    for (int k = 0; k < 100; ++k) pll.next();
    check(before > 0 && pll.fb_edges() - before == 100, "divider: the logic is evaluated on each FB edge, 100 over 100 REF cycles in lock (DR-12)");
  }
  check(late == 199, "divider: fractional, N of the count that ends near the next rise is 31 + div_sel (" +
                         std::to_string(late) + " of 199)");
  check(n_sum == 64 * 31 + 5, "divider: fractional, k = 5: 64 counts hold 64 x 31 + 5 DCO periods");
}

// ---------------------------------------------------------------- closed loop

// The loop of the logic with no quantisation: e[k] = x[k] / LSB, fc registered `latency` rises
// after the conversion, fc = FC_base + I - alpha G e (alpha + gear while |e| >= 3 LSB) with
// I -= rho G e; the DCO at f(fc) over each REF cycle, x[k+1] = x[k] + N / f - T_ref(k).
struct Linear {
  double alpha = 0.05, rho = 0.05 * 0.05 / 4, gear = 1.0 / 16, gear_lsb = 3;
  int latency = 3;                       // rtl/hatch_ctrl.sv: q, then e_c, then fc
  double sign = 1;

  std::vector<double> response(const hatch::Fit& fit, const std::vector<double>& t_ref_step, int cycles) const {
    const double lsb = 15e-12, g = 0x24EC / 256.0;
    std::vector<double> x(cycles, 0), fc(cycles + latency + 1, fit.f_dco_fc);
    double integ = 0;
    for (int k = 0; k + 1 < cycles; ++k) {
      const double e = sign * x[k] / lsb;
      integ -= rho * g * e;
      const double a = std::fabs(e) >= gear_lsb ? alpha + gear : alpha;
      fc[k + latency] = fit.f_dco_fc + integ - a * g * e;
      const double f = fit.f_dco - fit.kdco_hz * (fc[k] - fit.f_dco_fc);
      x[k + 1] = x[k] + 32 / f - t_ref_step[k];
    }
    return x;
  }
};

// The model's response to a step, t_fb - t_ref from the cycle before the step on, averaged
// over `runs` steps placed 7 cycles apart (other LFSR states: the dither and the configuration
// modulator make the quantisation of each run different, and the average follows the loop).
std::vector<double> mean_response(const hatch::Fit& fit, double step, int runs, int span) {
  std::vector<double> mean(span, 0);
  for (int r = 0; r < runs; ++r) {
    hatch::Stimulus stim;
    stim.phase_step = step;
    stim.step_at = 5.25 + 7 * r;                     // run 0: the loop bench's run A
    const int before = 5 + 7 * r;
    const auto c = run(fit, stim, before + span);
    if (std::fabs(c[before + 1].t_ref - c[before].t_ref - 10e-9 - step) > 1e-16)
      throw std::runtime_error("the step is not in the REF period after cycle " + std::to_string(before));
    for (int m = 0; m < span; ++m) mean[m] += (c[before + m].t_fb_ref - c[before].t_fb_ref) / runs;
  }
  return mean;
}

double worst_gap(const std::vector<double>& a, const std::vector<double>& b) {
  double w = 0;
  for (size_t m = 0; m < a.size(); ++m) w = std::max(w, std::fabs(a[m] - b[m]));
  return w;
}

void test_phase_step() {
  const hatch::Fit fit = hatch::Fit::read("tests/cases/fit_nominal.fit");
  const int runs = 32, span = 40;
  for (double step_ps : {60.0, 150.0, -150.0}) {
    const double step = step_ps * 1e-12;
    const auto model = mean_response(fit, step, runs, span);
    // the linear loop from 0, the step in the REF period after its first cycle
    std::vector<double> period(span, 10e-9);
    period[0] += step;
    const Linear plan;
    const double gap = worst_gap(model, plan.response(fit, period, span));
    const std::string tag = "phase step " + std::to_string(int(step_ps)) + " ps: ";
    const double tol = 0.02 * std::fabs(step);
    check(gap < tol, tag + "the mean of 32 runs follows the linear loop, three cycles of latency, within 2 % "
                           "of the step over 40 cycles (worst " + std::to_string(gap * 1e12) + " ps)");
    // the same comparison tells a wrong loop apart
    auto apart = [&](const Linear& wrong, const std::string& what) {
      const double g = worst_gap(model, wrong.response(fit, period, span));
      check(g > tol, tag + what + " is told apart (" + std::to_string(g * 1e12) + " ps)");
    };
    Linear wrong = plan;
    wrong.alpha = 2 * plan.alpha;
    wrong.rho = 4 * plan.rho;
    apart(wrong, "a loop of twice the gain");
    wrong = plan;
    wrong.gear = 0;
    apart(wrong, "a loop without the gear");
    wrong = plan;
    wrong.latency = 2;
    apart(wrong, "a latency of two cycles");
    wrong.latency = 4;
    apart(wrong, "a latency of four cycles");
    wrong = plan;
    wrong.sign = -1;
    apart(wrong, "the wrong sign");
  }
}

void test_freq_step() {
  // +1000 ppm on the reference at cycle 2: a type II loop takes the DCO to N f_ref (1 + 1e-3)
  // and its mean phase error back to about 0
  const hatch::Fit fit = hatch::Fit::read("tests/cases/fit_nominal.fit");
  hatch::Stimulus stim;
  stim.freq_step_ppm = 1000;
  stim.step_at = 2.25;
  const auto c = run(fit, stim, 1200);
  double f_mean = 0, x_mean = 0;
  for (int k = 1000; k < 1200; ++k) {
    f_mean += c[k].f_dco / 200;
    x_mean += c[k].t_fb_ref / 200;
  }
  const double df_ppm = (f_mean / 3.2e9 - 1) * 1e6;
  check(std::fabs(c[4].t_ref - c[3].t_ref - 10e-9 / 1.001) < 1e-16 &&
            std::fabs(c[3].t_ref - c[2].t_ref - (0.25e-9 * 10 + fit.refbuf_delay) -
                      (0.75e-9 * 10 - fit.refbuf_delay) / 1.001) < 1e-16,
        "frequency step: REF periods of T_ref / 1.001 from the step, 2.25 periods after cycle 0's REF_CK rise");
  check(std::fabs(df_ppm - 1000) < 15, "frequency step: the DCO follows to +1000 ppm within 15 ppm (" +
                                           std::to_string(df_ppm) + " ppm over cycles 1000 to 1199)");
  check(std::fabs(x_mean) < 4e-12, "frequency step: mean t_fb - t_ref back within 4 ps (" +
                                       std::to_string(x_mean * 1e12) + " ps)");
}

void test_repeatable() {
  const hatch::Fit fit = hatch::Fit::read("tests/cases/fit_nominal.fit");
  const auto a = run(fit, {}, 300), b = run(fit, {}, 300);
  bool same = true, moved = false;
  for (size_t k = 0; k < a.size(); ++k) {
    same = same && a[k].e_obs == b[k].e_obs && a[k].t_fb_ref == b[k].t_fb_ref && a[k].fc == b[k].fc;
    moved = moved || a[k].e_obs != a[0].e_obs;
  }
  check(same && moved, "model: two runs give the same cycles (the logic's LFSRs from reset), and the dither moves e_obs");

  // REF_CK high at t = 0 (a fall before the first rise): the logic counts the same rises
  hatch::Fit high = fit;
  high.ref_delay = 6e-9;                             // rises at 6.25 ns + k T_ref, falls at 1.25 ns + k T_ref
  const auto h = run(high, {}, 300);
  same = std::fabs(h[0].t_ref - (6.25e-9 + 3 * 10e-9)) < 1e-16;
  for (size_t k = 0; k < a.size(); ++k)
    same = same && a[k].e_obs == h[k].e_obs && std::fabs(a[k].t_fb_ref - h[k].t_fb_ref) < 1e-16 && a[k].fc == h[k].fc;
  check(same, "model: REF_CK high at t = 0 gives the same cycles, cycle 0 at the fourth rise");
}

// The decks' start (failure 94): cycle 0 at the fifth REF_CK rise, loop_en written 2.5 ns after
// the third (--start-rise 4). Without dither, configuration modulator or noise, the loop from
// 40 ps off its lock point runs from cycle 0 as with cycle 0 at the fourth rise and loop_en in
// the preload: the same cycles, each REF_CK rise a period later. A loop whose loop_en is written
// two cycles late (in cycle 0, cycle 0 at the fourth rise) is told apart.
void test_start_rise() {
  hatch::Fit fit = hatch::Fit::read("tests/cases/fit_nominal.fit");
  fit.fb_offset = 40e-12;
  for (auto& w : fit.preload)
    if (w.first == 0x00) w.second = 0x51;            // loop_en, bias_en, nsel: no dither_en, dsm_en
  const int n = 60;
  const auto a = run(fit, {}, n);
  hatch::Stimulus deck;
  deck.start_rise = 4;
  const auto b = run(fit, deck, n);
  hatch::Fit held = fit;
  for (auto& w : held.preload)
    if (w.first == 0x00) w.second = 0x50;            // the loop held in the preload
  hatch::Stimulus late;
  late.writes.push_back({0, 0x00, 0x51});            // loop_en in cycle 0: the loop two cycles late
  const auto c = run(held, late, n);
  bool same = true, moved = false, apart = false;
  int first = -1;
  for (int k = 0; k < n; ++k) {
    same = same && a[k].e_obs == b[k].e_obs && a[k].e_c == b[k].e_c && a[k].fc == b[k].fc &&
           std::fabs(a[k].t_fb_ref - b[k].t_fb_ref) < 1e-15 && std::fabs(b[k].t_ref - a[k].t_ref - 10e-9) < 1e-15;
    if (first < 0 && a[k].fc != a[0].fc) first = k;
    moved = moved || a[k].fc != a[0].fc;
    apart = apart || a[k].fc != c[k].fc || std::fabs(a[k].t_fb_ref - c[k].t_fb_ref) > 1e-13;
  }
  check(same && moved, "start rise 4: the loop runs from cycle 0 as with cycle 0 at the fourth rise (first fc move in cycle " +
                           std::to_string(first) + ")");
  check(first == 2, "start rise: the first fc move in cycle 2, from the conversion of cycle -1 (three cycles of latency)");
  check(apart, "start rise: a loop started two cycles late is told apart");
  // the decks' start is not before the third rise, nor with a cold start
  for (int r : {0, 2}) {
    hatch::Stimulus bad;
    bad.start_rise = r;
    try {
      run(fit, bad, 2);
      check(false, "start rise " + std::to_string(r) + " fails");
    } catch (const std::exception& e) {
      check(has(e.what(), "3 or later"), "start rise " + std::to_string(r) + " fails");
    }
  }
}


// ---------------------------------------------------------------- noise

struct Stats {
  double n = 0, mean = 0, m2 = 0;
  void add(double x) {
    n += 1;
    const double d = x - mean;
    mean += d / n;
    m2 += d * (x - mean);
  }
  double rms() const { return std::sqrt(m2 / (n - 1)); }
};

std::string ratio_text(double r) { return std::to_string(r); }

void test_noise() {
  const hatch::Fit base = hatch::Fit::read("tests/cases/fit_open_loop.fit");
  const int cycles = 20000;

  // fit fields: read, named when garbled, left out when absent
  {
    const std::string nominal = slurp("tests/cases/fit_nominal.fit");
    const hatch::Fit f = hatch::Fit::parse(nominal + "dco_pn_1mhz_dbc = -110\ndco_flicker_corner_hz = 1e5\n"
                                           "ref_jitter_fs = 200\ntdc_noise_ps = 1.5\ndiv_jitter_fs = 80\n");
    check(std::fabs(f.dco_pn_1mhz - 1e-11) < 1e-20 && f.dco_flicker_corner == 1e5 && std::fabs(f.ref_jitter - 200e-15) < 1e-27 &&
              std::fabs(f.tdc_noise - 1.5e-12) < 1e-24 && std::fabs(f.div_jitter - 80e-15) < 1e-27,
          "noise: the five noise fields read in their units");
    check(hatch::noise_summary(base) == "none" && base.dco_pn_1mhz == 0 && base.ref_jitter == 0 && base.tdc_noise == 0,
          "noise: a fit without noise fields leaves every source out and says none");
    check(has(fit_error(nominal + "tdc_noise_ps = 1.5x\n", true), "field tdc_noise_ps: '1.5x' is not a finite number"),
          "noise: a garbled noise field is named");
    check(has(fit_error(nominal + "ref_jitter_fs = -3\n", true), "field ref_jitter_fs: must not be negative"),
          "noise: a negative jitter fails");
    check(has(fit_error(nominal + "dco_flicker_corner_hz = 1e5\n", true), "given without dco_pn_1mhz_dbc"),
          "noise: a flicker corner without the white level fails");
    check(has(fit_error(nominal + "dco_pn_1mhz_dbc = -20\n", true), "below -40 dBc/Hz"),
          "noise: a phase noise level given as a positive or tiny number fails");
  }

  // the dither's four start-edge delays: i t_dth given as four values is the same run
  {
    const std::string nominal = slurp("tests/cases/fit_nominal.fit");
    std::string four = nominal;
    four.replace(four.find("t_dth_ps        = 3.75"), 22, "t_dth_ps = 0 3.75 7.5 11.25");
    const hatch::Fit a = hatch::Fit::parse(nominal), b = hatch::Fit::parse(four);
    const auto ra = run(a, {}, 300), rb = run(b, {}, 300);
    bool same = true;
    for (int k = 0; k < 300; ++k) same = same && ra[k].e_obs == rb[k].e_obs && ra[k].t_fb_ref == rb[k].t_fb_ref;
    check(same && b.t_dth == 3.75e-12, "dither: four delays 0, 3.75, 7.5, 11.25 ps run as one step of 3.75 ps");
    std::string skew = nominal;
    skew.replace(skew.find("t_dth_ps        = 3.75"), 22, "t_dth_ps = 0 3.75 7.5 20");
    const auto rs = run(hatch::Fit::parse(skew), {}, 300);
    bool moved = false;
    for (int k = 0; k < 300; ++k) moved = moved || rs[k].e_obs != ra[k].e_obs;
    check(moved, "dither: an unequal step moves the conversions");
    std::string three = nominal, falling = nominal;
    three.replace(three.find("t_dth_ps        = 3.75"), 22, "t_dth_ps = 0 3.75 7.5");
    falling.replace(falling.find("t_dth_ps        = 3.75"), 22, "t_dth_ps = 0 3.75 3 11.25");
    check(has(fit_error(three, true), "field t_dth_ps: 3 values, not 1 (a step) or 4"), "dither: three delays fail");
    check(has(fit_error(falling, true), "field t_dth_ps: the four delays must not fall"), "dither: falling delays fail");
  }

  // white FM of L(1 MHz) = -100 dBc/Hz: DCO cycles in a REF period vary by L (1 MHz)^2 T_ref
  {
    hatch::Fit f = base;
    f.dco_pn_1mhz = 1e-10;
    hatch::Pll pll(f, {}, 7);
    Stats s;
    for (int k = 0; k < cycles; ++k) s.add(pll.next().dco_cycles);
    const double want = std::sqrt(1e-10 * 1e12 * 10e-9), r = s.rms() / want;
    check(std::fabs(r - 1) < 0.03, "noise: white FM at -100 dBc/Hz, DCO cycles a REF period vary by 1.000e-3 rms "
                                   "within 3 % (" + ratio_text(r) + " of it, 20000 cycles)");
    check(std::fabs(s.mean - f.f_dco * 10e-9) < 1e-4, "noise: and their mean is f_dco T_ref");
  }

  // reference jitter: REF_CK rises off the grid by ref_jitter rms; DCO cycles unmoved
  {
    hatch::Fit f = base;
    f.ref_jitter = 300e-15;
    hatch::Pll pll(f, {}, 7);
    Stats s;
    double worst_cycles = 0;
    int beyond2 = 0, beyond3 = 0;
    for (int k = 0; k < cycles; ++k) {
      const auto c = pll.next();
      const double j = c.t_ref - (f.ref_delay + f.refbuf_delay + (c.k + 3) * 10e-9);
      s.add(j);
      beyond2 += std::fabs(j) > 2 * 300e-15, beyond3 += std::fabs(j) > 3 * 300e-15;
      worst_cycles = std::max(worst_cycles, std::fabs(c.dco_cycles - f.f_dco * 10e-9));
    }
    // a Gaussian's share beyond 2 and 3 sigma: 4.55 % and 0.27 % (20000 draws: +-0.15 % and +-0.04 % rms)
    check(std::fabs(beyond2 / double(cycles) - 0.0455) < 0.006 && std::fabs(beyond3 / double(cycles) - 0.0027) < 0.0013,
          "noise: the jitter is Gaussian: " + std::to_string(beyond2) + " and " + std::to_string(beyond3) +
              " of 20000 beyond 2 and 3 sigma (910 and 54 expected)");
    const double r = s.rms() / 300e-15;
    check(std::fabs(r - 1) < 0.03 && std::fabs(s.mean) < 10e-15,
          "noise: REF_CK rises off k T_ref by 300 fs rms within 3 % (" + ratio_text(r) + " of it)");
    check(worst_cycles < 1e-9, "noise: the reference's jitter does not enter the DCO's phase against the ideal time base");
  }

  // divider jitter: t_fb - t_ref off the open loop's ramp by div_jitter rms
  {
    hatch::Fit f = base;
    f.div_jitter = 400e-15;
    f.f_dco = 3.2e9;
    hatch::Pll pll(f, {}, 7);
    Stats s;
    for (int k = 0; k < cycles; ++k) s.add(pll.next().t_fb_ref - f.fb_offset);
    const double r = s.rms() / 400e-15;
    check(std::fabs(r - 1) < 0.03 && std::fabs(s.mean) < 10e-15,
          "noise: FB off its place by 400 fs rms within 3 % (" + ratio_text(r) + " of it)");
  }

  // output chain: each REF sample of the clock's phase off by o_k = sigma sqrt(f_ref / f_clk) g_k,
  // so dco_cycles (a difference of two samples) spreads by f_dco sqrt(2) sigma sqrt(f_ref / f_clk);
  // 1.6 ps a clk_adc edge at f_clk = 1.6 GHz: 0.4 ps a sample, 1.81e-3 DCO cycles rms
  {
    hatch::Fit f = base;
    f.f_dco = 3.2e9;
    Stats quiet;
    {
      hatch::Pll pll(f, {}, 7);
      for (int k = 0; k < cycles; ++k) quiet.add(pll.next().dco_cycles);
    }
    f.clk_jitter = 1.6e-12;
    hatch::Pll pll(f, {}, 7);
    Stats s;
    for (int k = 0; k < cycles; ++k) s.add(pll.next().dco_cycles);
    const double want = 3.2e9 * std::sqrt(2.0) * 0.4e-12;
    const double r = std::sqrt(std::max(s.rms() * s.rms() - quiet.rms() * quiet.rms(), 0.0)) / want;
    check(std::fabs(r - 1) < 0.03 && std::fabs(s.mean - quiet.mean) < 1e-5,
          "noise: the output chain's 1.6 ps an edge moves dco_cycles by f_dco sqrt(2) 0.4 ps rms within 3 % (" +
              ratio_text(r) + " of it)");
    const hatch::Fit g = hatch::Fit::parse(slurp("tests/cases/fit_nominal.fit") + "clk_jitter_fs = 120\n");
    check(std::fabs(g.clk_jitter - 120e-15) < 1e-27 && has(hatch::noise_summary(g), "clk 120 fs rms"),
          "noise: clk_jitter_fs read in fs and named in the header");
    check(has(fit_error(slurp("tests/cases/fit_nominal.fit") + "clk_jitter_fs = -3\n", true), "clk_jitter_fs"),
          "noise: a negative clk_jitter_fs is refused by name");
  }

  // comparator noise: x swept slowly over +-100 ps; the error of e_obs against x grows from
  // the LSB's LSB^2 / 12 (dithered, uniform) to about LSB^2 / 12 + sigma^2
  {
    auto error_rms = [&](double sigma) {
      hatch::Fit f = base;
      f.tdc_noise = sigma;
      f.fb_offset = -100e-12;
      f.f_dco = 32 / (10e-9 + 0.01e-12);          // x rises 0.01 ps a cycle
      hatch::Pll pll(f, {}, 7);
      Stats s;
      for (int k = 0; k < cycles; ++k) {
        const auto c = pll.next();
        if (k > 0) s.add(c.e_obs * 3.75e-12 - c.t_fb_ref);
      }
      return s.rms();
    };
    const double q = error_rms(0), n = error_rms(6e-12);
    const double want_q = 15e-12 / std::sqrt(12.0), want_n = std::sqrt(want_q * want_q + 36e-24);
    check(std::fabs(q / want_q - 1) < 0.05, "noise: no comparator noise, e_obs off x by LSB / sqrt(12) within 5 % (" +
                                                ratio_text(q / want_q) + " of it)");
    check(std::fabs(n / want_n - 1) < 0.1, "noise: 6 ps comparator noise, e_obs off x by sqrt(LSB^2 / 12 + 6^2) ps within 10 % (" +
                                               ratio_text(n / want_n) + " of it)");
  }

  // seeds: the same seed gives the same run, another seed another
  {
    hatch::Fit f = hatch::Fit::read("tests/cases/fit_nominal.fit");
    f.dco_pn_1mhz = 1e-11, f.dco_flicker_corner = 2e5, f.ref_jitter = 250e-15, f.tdc_noise = 1.5e-12, f.div_jitter = 100e-15;
    auto trace = [&](uint64_t seed) {
      hatch::Pll pll(f, {}, seed);
      std::vector<double> out;
      for (int k = 0; k < 500; ++k) {
        const auto c = pll.next();
        out.push_back(c.dco_cycles), out.push_back(c.t_fb_ref), out.push_back(c.e_obs);
      }
      return out;
    };
    check(trace(3) == trace(3), "noise: the same seed gives the same run, bit for bit");
    check(trace(3) != trace(4), "noise: another seed gives another run");
    // noise off: dco_cycles is exactly f_dco T_ref in open loop
    hatch::Pll pll(base, {}, 3);
    double worst = 0;
    for (int k = 0; k < 100; ++k) worst = std::max(worst, std::fabs(pll.next().dco_cycles - base.f_dco * 10e-9));
    check(worst < 1e-9, "noise: off, DCO cycles a REF period are f_dco T_ref");
  }
}


// fractional mode from the start (--frac): the loop locks to N = 31 + k/64
void test_fractional() {
  const hatch::Fit fit = hatch::Fit::read("tests/cases/fit_nominal.fit");
  for (int k : {1, 5, 63}) {
    hatch::Stimulus stim;
    stim.frac_k = k;
    const auto c = run(fit, stim, 3000);
    double n_mean = 0;
    int n_sum = 0;
    for (int i = 1000; i < 3000; ++i) n_mean += c[i].dco_cycles / 2000;
    for (int i = 1000; i < 1064; ++i) n_sum += c[i].n_div;
    const std::string tag = "fractional k = " + std::to_string(k) + ": ";
    check(n_sum == 64 * 31 + k, tag + "64 counts hold 64 x 31 + k DCO periods");
    check(std::fabs(n_mean - (31 + k / 64.0)) < 1e-3, tag + "the DCO runs at (31 + k/64) f_ref over cycles 1000 to 2999 (" +
                                                          std::to_string(n_mean) + " cycles a REF period)");
  }
  // the switch in and back: frac_on from the switch in, off again within 64 cycles and the
  // synchroniser of the request back, which waits for the residue 32/64
  {
    hatch::Stimulus sw;
    sw.switch_k = 63, sw.switch_in = 200, sw.switch_out = 1200;
    const auto c = run(fit, sw, 1400);
    int first_on = -1, first_off = -1, worst = 0;
    for (int i = 0; i < 1400; ++i) {
      if (c[i].frac_on && first_on < 0) first_on = i;
      if (i >= 1200 && !c[i].frac_on && first_off < 0) first_off = i;
      if (i >= 200) worst = std::max(worst, std::abs(c[i].e_c));
    }
    check(first_on > 200 && first_on < 220 && first_off > 1200 && first_off <= 1270,
          "switch: fractional from cycle " + std::to_string(first_on) + ", integer again from cycle " + std::to_string(first_off));
    check(worst < 32, "switch: the cancelled error stays within 2 LSB through both switches (peak " +
                          std::to_string(worst) + " LSB/16)");
    double n_frac = 0;
    for (int i = 700; i < 1100; ++i) n_frac += c[i].dco_cycles / 400;
    check(std::fabs(n_frac - (31 + 63 / 64.0)) < 1e-3, "switch: the DCO runs at (31 + 63/64) f_ref between the switches");
    hatch::Stimulus late = sw;
    late.switch_out = 100;
    try {
      run(fit, late, 1);
      check(false, "switch: a switch back before the switch in fails");
    } catch (const std::exception& e) {
      check(has(e.what(), "after the switch in"), "switch: a switch back before the switch in fails");
    }
    hatch::Stimulus unordered;
    unordered.writes = {{5, 0x07, 9}, {3, 0x07, 10}};
    try {
      run(fit, unordered, 1);
      check(false, "run writes out of cycle order fail");
    } catch (const std::exception& e) {
      check(has(e.what(), "cycle order"), "run writes out of cycle order fail");
    }
  }
  // what the model does not carry stops the run, never a silent figure: ds, df moved off the
  // fit's without the delay-line tables
  {
    hatch::Stimulus moved;
    moved.writes = {{5, 0x04, 100}};
    const std::string what = "moved ds, df to 100, 324";
    try {
      run(fit, moved, 3000);
      check(false, "a run the model can't carry stops: " + what);
    } catch (const std::exception& e) {
      check(has(e.what(), what), "a run the model can't carry stops: " + what);
    }
  }
  hatch::Stimulus bad;
  bad.frac_k = 64;
  try {
    run(fit, bad, 1);
    check(false, "fractional: k = 64 fails");
  } catch (const std::exception& e) {
    check(has(e.what(), "1..63"), "fractional: k = 64 fails");
  }
}


// ---------------------------------------------------------------- delay-line codes, cal_zero

// the nominal fit with the two line tables and, when given, zero_x_ps
std::string with_lines(const std::string& zero_x = "") {
  return slurp("tests/cases/fit_nominal.fit") + "line_s_ps = 0:98 128:90 256:80 384:75 511:70\n" +
         "line_f_ps = 0:80 200:66 324:60 511:52\n" + (zero_x.empty() ? "" : "zero_x_ps = " + zero_x + "\n");
}

void test_line_codes() {
  const hatch::Fit fit = hatch::Fit::parse(with_lines());
  check(fit.line_s.size() == 5 && fit.line_f.size() == 4 && !fit.has_zero_x, "lines: both tables read, no zero_x_ps");
  // interpolation and the end segments: slow 128..256 falls 10 ps, 384..511 falls 5 ps over 127 codes
  check(std::fabs(hatch::line_tau(fit.line_s, 192) - 85e-12) < 1e-18, "lines: tauS(192) = 85 ps, between 128:90 and 256:80");
  check(std::fabs(hatch::line_tau(fit.line_s, 128) - 90e-12) < 1e-18, "lines: tauS at a pair is its delay");
  check(std::fabs(hatch::line_tau(fit.line_f, 511) - 52e-12) < 1e-18 &&
            std::fabs(hatch::line_tau(fit.line_s, 0) - 98e-12) < 1e-18, "lines: the end pairs hold");
  {
    std::vector<std::pair<int, double>> t = {{100, 90e-12}, {200, 80e-12}};
    check(std::fabs(hatch::line_tau(t, 0) - 100e-12) < 1e-18 && std::fabs(hatch::line_tau(t, 300) - 70e-12) < 1e-18,
          "lines: codes beyond the table take the end segments (100 ps at 0, 70 ps at 300)");
  }
  // thresholds at ds + 1 move by m_i x the slow table's slope, at df + 1 by -n_i x the fast one's
  const auto map = hatch::comparator_map();
  const double slope_s = (80e-12 - 90e-12) / 128, slope_f = (52e-12 - 60e-12) / 187;   // ds 197, df 324
  const auto base = hatch::thresholds_at(fit, fit.ds, fit.df);
  const auto up_s = hatch::thresholds_at(fit, fit.ds + 1, fit.df);
  const auto up_f = hatch::thresholds_at(fit, fit.ds, fit.df + 1);
  double worst_s = 0, worst_f = 0;
  bool same = true;
  for (int i = 0; i < hatch::n_cmp; ++i) {
    same = same && base[i] == fit.threshold[i];
    worst_s = std::max(worst_s, std::fabs(up_s[i] - base[i] - map[i].m * slope_s));
    worst_f = std::max(worst_f, std::fabs(up_f[i] - base[i] + map[i].n * slope_f));
  }
  check(same, "lines: at the fit's own codes the thresholds are the fit's");
  check(worst_s < 1e-20, "lines: ds + 1 moves threshold i by m_i x tauS's slope (-78.1 fs a code)");
  check(worst_f < 1e-20, "lines: df + 1 moves threshold i by -n_i x tauF's slope (+42.8 fs a code x n_i)");
  // a comparator with m = 11, n = 10 (threshold 15 LSB) at ds = 256: 11 x (80 - 85.39) ps lower
  int top = -1;
  for (int i = 0; i < hatch::n_cmp; ++i)
    if (map[i].m == 11 && map[i].n == 10) top = i;
  const double want = 11 * (80e-12 - (90e-12 + slope_s * (197 - 128)));
  check(top >= 0 && std::fabs(hatch::thresholds_at(fit, 256, fit.df)[top] - fit.threshold[top] - want) < 1e-18,
        "lines: ds = 256 moves the (11, 10) comparator by 11 (tauS(256) - tauS(197)) = -59.3 ps");
  // without the tables a move still throws
  try {
    hatch::thresholds_at(hatch::Fit::read("tests/cases/fit_nominal.fit"), 198, 324);
    check(false, "lines: a move without the tables throws");
  } catch (const std::exception& e) {
    check(has(e.what(), "no line_s_ps, line_f_ps"), "lines: a move without the tables throws");
  }

  // the tables' failures, each named
  const std::string nominal = slurp("tests/cases/fit_nominal.fit");
  check(has(fit_error(nominal + "line_s_ps = 0:98 511:70\n", true), "field line_s_ps: given without line_f_ps"),
        "lines: one table alone fails");
  check(has(fit_error(nominal + "line_s_ps = 0:98\nline_f_ps = 0:80 511:52\n", true), "field line_s_ps: 1 pairs, not 2 or more"),
        "lines: a table of one pair fails");
  check(has(fit_error(nominal + "line_s_ps = 0:98 128-90\nline_f_ps = 0:80 511:52\n", true), "'128-90' is not CODE:TAU"),
        "lines: a garbled pair is named");
  check(has(fit_error(nominal + "line_s_ps = 0:98 128:9O\nline_f_ps = 0:80 511:52\n", true), "'9O' is not a finite number"),
        "lines: a garbled delay is named");
  check(has(fit_error(nominal + "line_s_ps = 128:98 128:90\nline_f_ps = 0:80 511:52\n", true), "codes must rise"),
        "lines: a repeated code fails");
  check(has(fit_error(nominal + "line_s_ps = 200:98 100:90\nline_f_ps = 0:80 511:52\n", true), "codes must rise"),
        "lines: falling codes fail");
  check(has(fit_error(nominal + "line_s_ps = 0:98 512:90\nline_f_ps = 0:80 511:52\n", true), "lies outside 0..511"),
        "lines: a code beyond 511 fails");
  check(has(fit_error(nominal + "line_s_ps = 0:98 100:0\nline_f_ps = 0:80 511:52\n", true), "the delay must be above 0"),
        "lines: a delay of 0 fails");
  check(has(fit_error(nominal + "zero_x_ps = 3ps\n", true), "field zero_x_ps: '3ps' is not a finite number"),
        "cal_zero: a garbled zero_x_ps is named");
  check(has(fit_error(nominal + "restart_delay_ps = -5\n", true), "field restart_delay_ps: must lie in 0 .. half a REF period") &&
            has(fit_error(nominal + "restart_delay_ps = 6000\n", true), "field restart_delay_ps: must lie in 0"),
        "restart: restart_delay_ps below 0 or beyond half a REF period fails");
  check(std::fabs(hatch::Fit::parse(nominal + "restart_delay_ps = 341\n").restart_delay - 341e-12) < 1e-18,
        "restart: restart_delay_ps reads in ps");

  // in a run: DS written off the fit's code is carried with the tables, and stops without them
  hatch::Stimulus move;
  move.writes = {{20, 0x04, 300}};
  try {
    const auto c = run(hatch::Fit::parse(with_lines(), "lines"), move, 200);
    check(c.back().lock, "lines: ds moved to 300 in lock is carried, the loop stays locked");
  } catch (const std::exception& e) {
    check(false, std::string("lines: ds moved to 300 in lock is carried: ") + e.what());
  }
}

// cal_zero written in CTRL from cycle 30 (loop held): conversions 31 on read the code of zero_x
void test_cal_zero() {
  const std::string open = slurp("tests/cases/fit_open_loop.fit");
  hatch::Stimulus zero;
  zero.writes = {{30, 0x00, 0x0056 | 0x08}};
  // 43 ps less the dither's 0..11.25 ps lies in code 2's bin (30..45 ps): e_obs = 4 x 2 + 2 + dth;
  // -32 ps less 0..11.25 ps in code -3's (-45..-30 ps): e_obs = -10 + dth
  for (const auto& z : {std::make_pair(43.0, 10), std::make_pair(-32.0, -10)}) {
    const auto c = run(hatch::Fit::parse(open + "zero_x_ps = " + std::to_string(z.first) + "\n", "zero"), zero, 80);
    bool in = true, before = true;
    for (int k = 31; k < 80; ++k) in = in && c[k].e_obs >= z.second && c[k].e_obs <= z.second + 3;
    for (int k = 0; k < 30; ++k) before = before && std::fabs(c[k].e_obs * 3.75e-12 - c[k].t_fb_ref) < 7.5e-12 + 1e-15;
    check(in && before, "cal_zero: zero_x_ps = " + std::to_string(z.first).substr(0, 5) + " reads e_obs " +
                            std::to_string(z.second) + ".." + std::to_string(z.second + 3) +
                            " from the conversion after the write, FB's error before it");
  }
  try {
    run(hatch::Fit::read("tests/cases/fit_open_loop.fit"), zero, 80);
    check(false, "cal_zero: a conversion under cal_zero without zero_x_ps throws");
  } catch (const std::exception& e) {
    check(has(e.what(), "cal_zero") && has(e.what(), "zero_x_ps"), "cal_zero: a conversion under cal_zero without zero_x_ps throws");
  }
}

// ---------------------------------------------------------------- restart and cold start

// the cold start's writes of the cases: DS, DF seeds, CTRL = seq_en nsel dsm_en dither_en
hatch::Stimulus cold_stim() {
  hatch::Stimulus s;
  s.cold = true;
  s.cold_writes = {{0x04, 314}, {0x05, 282}, {0x00, 0x2046}};
  return s;
}

// The band search's restarts: held, no FB edge after the hold's first rise; released at rise R,
// the first FB is the (N - 1)th DCO edge after R (+ restart_delay), div_delay later (DR-38):
// x_{R+1} = t_FB - t_{R+1} in ((N - 2) T + d - T_ref, (N - 1) T + d - T_ref], d = div_delay +
// restart_delay, T the DCO period (the conversion of rise R + 1, a REF period after R, reads it);
// then counts of N: x_{R+1+j} = x_{R+1} + j (N T - T_ref).
void test_restart() {
  for (int nsel : {1, 0})
  for (double rd : {0.0, 120e-12}) {
    hatch::Fit fit = hatch::Fit::read("tests/cases/fit_cold_band0.fit");
    fit.restart_delay = rd;
    hatch::Stimulus stim = cold_stim();
    if (!nsel) stim.cold_writes.back().second &= ~0x40;    // CTRL nsel = 0: N = 31
    hatch::Pll pll(fit, stim);
    std::vector<hatch::Cycle> c;
    std::vector<long> fb;
    for (int k = 0; k < 290; ++k) c.push_back(pll.next()), fb.push_back(pll.fb_edges());
    int releases = 0, holds = 0, in_window = 0, counted = 0, no_fb = 0, quiet = 0, n_right = 0;
    double lo = 1e9, hi = -1e9;
    for (int r = 1; r + 17 < 290; ++r) {
      if (c[r].restart) {
        ++holds;
        if (c[r - 1].restart) no_fb += c[r].t_fb_ref < -0.5e-8;             // the second held conversion: no FB near
        // no FB edge from rise r to r + 1 (cycle j is returned at rise j + 2: e_c's)
        if (c[r - 1].restart) quiet += r >= 2 && fb[r - 1] == fb[r - 2];
      }
      if (!(c[r - 1].restart && !c[r].restart)) continue;
      ++releases;
      const int n = 31 + nsel;
      const double t = 1 / c[r].f_dco, d = fit.div_delay + rd, x = c[r + 1].t_fb_ref, t_ref = 1 / fit.f_ref;
      in_window += x > (n - 2) * t + d - t_ref && x <= (n - 1) * t + d - t_ref + 1e-16;
      lo = std::min(lo, (x - d + t_ref) / t), hi = std::max(hi, (x - d + t_ref) / t);
      n_right += c[r + 2].n_div == n;
      bool follow = true;
      // while the FB stays the nearest to its rise (within 4.5 ns)
      for (int j = 1; j < 16 && std::fabs(x + j * (n * t - t_ref)) < 4.5e-9; ++j)
        follow = follow && std::fabs(c[r + 1 + j].t_fb_ref - (x + j * (n * t - t_ref))) < 1e-15;
      counted += follow;
    }
    const std::string tag = std::string(" (N = ") + (nsel ? "32" : "31") + (rd > 0 ? ", restart_delay 120 ps)" : ")");
    check(releases >= 7 && holds == 2 * releases, "restart: " + std::to_string(releases) +
                                                       " releases in the band search, each after a 2-cycle hold" + tag);
    check(no_fb == releases && quiet == releases, "restart: no FB edge while held" + tag);
    check(in_window == releases, "restart: the first FB after each release is the (N - 1)th DCO edge after it, "
                                 "N - 2 to N - 1 DCO periods plus div_delay (" + std::to_string(lo).substr(0, 5) + " to " +
                                 std::to_string(hi).substr(0, 5) + " periods), read a REF period later" + tag);
    check(n_right == releases, "restart: the count after the first FB is N" + tag);
    check(counted == releases, "restart: counts of N follow from the first FB" + tag);
  }
}

// a cold start from reset: the band search, calibration with moving ds, df, the trim under
// cal_zero, ready; without the tables or zero_x_ps the run stops
void test_cold() {
  const hatch::Fit fit = hatch::Fit::read("tests/cases/fit_cold_band0.fit");
  const auto c = run(fit, cold_stim(), 3200);
  int ready_at = -1, zero = 0;
  bool moved = false, kept = true;
  for (const auto& cy : c) {
    if (ready_at < 0 && cy.ready) ready_at = static_cast<int>(cy.k);
    if (ready_at >= 0) kept = kept && cy.ready && cy.lock;
    zero += cy.zero;
    moved = moved || cy.ds != 314 || cy.df != 282;
  }
  check(ready_at > 2000 && ready_at < 3000 && kept, "cold: ready in cycle " + std::to_string(ready_at) +
                                                        " (20 to 30 us) and locked to the end");
  check(moved, "cold: the calibration moved ds, df (" + std::to_string(c.back().ds) + ", " + std::to_string(c.back().df) + ")");
  check(zero == 262, "cold: 262 conversions under cal_zero (the trim: 6 + 256), " + std::to_string(zero));
  check(c.back().cb == 0 && !c.back().cal_fail && c.back().seq == 10, "cold: band 0, no cal_fail, the sequencer in RUN");
  for (const char* drop : {"zero_x_ps", "line_s_ps"}) {
    std::string text;
    std::istringstream in(slurp("tests/cases/fit_cold_band0.fit"));
    for (std::string line; std::getline(in, line);)
      if (line.rfind(drop, 0) != 0 && !(std::string(drop) == "line_s_ps" && line.rfind("line_f_ps", 0) == 0)) text += line + "\n";
    try {
      run(hatch::Fit::parse(text, drop), cold_stim(), 3200);
      check(false, std::string("cold: without ") + drop + " the run stops");
    } catch (const std::exception& e) {
      check(has(e.what(), std::string(drop) == "zero_x_ps" ? "zero_x_ps" : "line_s_ps"),
            std::string("cold: without ") + drop + " the run stops: " + e.what());
    }
  }
  hatch::Stimulus no_seq = cold_stim();
  no_seq.cold_writes.back().second = 0x0046;
  try {
    run(fit, no_seq, 10);
    check(false, "cold: writes without seq_en fail");
  } catch (const std::exception& e) {
    check(has(e.what(), "seq_en"), "cold: writes without seq_en fail");
  }
}

}  // namespace

int main() {
  try {
    test_fit_file();
    test_open_loop();
    test_memory();
    test_divider();
    test_phase_step();
    test_freq_step();
    test_repeatable();
    test_start_rise();
    test_noise();
    test_fractional();
    test_line_codes();
    test_cal_zero();
    test_restart();
    test_cold();
  } catch (const std::exception& e) {
    check(false, std::string("a test stopped: ") + e.what());
  }
  std::printf("%d checks, %d failures\n", checks, failures);
  return failures ? 1 : 0;
}
