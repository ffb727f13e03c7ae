// hatch_model: runs the model from a fit file and prints one line a REF cycle.
//   hatch_model FIT [--cycles N] [--phase-step PS | --freq-step PPM] [--step-at T] [--seed S]
//                   [--frac K | --switch K:IN:OUT | --cold WRITES] [--write CYCLE:ADDR:DATA]...
//                   [--start-rise N] [--phase | --long] [--quiet] [--rate]
//   hatch_model --map
// Usage and formats: model/README.md.
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>

#include "hatch/pll.hpp"

namespace {

int usage(const char* why) {
  std::fprintf(stderr,
               "hatch_model: %s\n"
               "usage: hatch_model FIT [--cycles N] [--phase-step PS | --freq-step PPM] [--step-at T] "
               "[--seed S] [--frac K | --switch K:IN:OUT | --cold ADDR:DATA[,ADDR:DATA...]] [--write CYCLE:ADDR:DATA]... "
               "[--start-rise N] [--phase | --long] [--quiet] [--rate]\n"
               "       hatch_model --map\n",
               why);
  return 2;
}

bool number(const char* s, double& v) {
  char* end = nullptr;
  v = std::strtod(s, &end);
  return *s && *end == '\0' && std::isfinite(v);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc == 2 && std::strcmp(argv[1], "--map") == 0) {
    const auto map = hatch::comparator_map();
    for (int i = 0; i < hatch::n_cmp; ++i) std::printf("%d %d %d\n", i, map[i].m, map[i].n);
    return 0;
  }
  if (argc < 2 || argv[1][0] == '-') return usage("no fit file");
  const std::string fit_path = argv[1];
  long cycles = 11;
  bool quiet = false, rate = false, step_at_given = false, phase = false, long_lines = false;
  uint64_t seed = 1;
  hatch::Stimulus stim;
  for (int i = 2; i < argc; ++i) {
    const std::string a = argv[i];
    double v = 0;
    const bool has_value = i + 1 < argc && number(argv[i + 1], v);
    if (a == "--quiet") {
      quiet = true;
    } else if (a == "--rate") {
      rate = true;
    } else if (a == "--phase") {
      phase = true;
    } else if (a == "--long") {
      long_lines = true;
    } else if (a == "--switch") {
      if (i + 1 >= argc) return usage("--switch needs K:IN:OUT");
      const std::string w = argv[++i];
      long f[3];
      const char* p = w.c_str();
      char* end = nullptr;
      for (int j = 0; j < 3; ++j) {
        f[j] = std::strtol(p, &end, 10);
        if (end == p || *end != (j < 2 ? ':' : '\0')) return usage(("--switch " + w + " is not K:IN:OUT").c_str());
        p = end + 1;
      }
      if (f[0] < 1 || f[0] > 63 || f[1] < 0 || f[2] <= f[1])
        return usage(("--switch " + w + ": k 1..63, cycles 0 <= IN < OUT").c_str());
      stim.switch_k = static_cast<int>(f[0]);
      stim.switch_in = f[1];
      stim.switch_out = f[2];
    } else if (a == "--cold") {
      if (i + 1 >= argc) return usage("--cold needs ADDR:DATA[,ADDR:DATA...]");
      const std::string w = argv[++i];
      const char* p = w.c_str();
      for (;;) {
        char* end = nullptr;
        const long addr = std::strtol(p, &end, 0);
        if (end == p || *end != ':') return usage(("--cold " + w + " is not ADDR:DATA[,ADDR:DATA...]").c_str());
        p = end + 1;
        const long data = std::strtol(p, &end, 0);
        if (end == p || (*end != ',' && *end != '\0')) return usage(("--cold " + w + " is not ADDR:DATA[,ADDR:DATA...]").c_str());
        if (addr < 0 || addr > 63 || data < 0 || data > 0xFFFF) return usage(("--cold " + w + ": address 0..63, data 0..0xFFFF").c_str());
        stim.cold_writes.push_back({static_cast<int>(addr), static_cast<int>(data)});
        if (*end == '\0') break;
        p = end + 1;
      }
      stim.cold = true;
    } else if (a == "--write") {
      if (i + 1 >= argc) return usage("--write needs CYCLE:ADDR:DATA");
      const std::string w = argv[++i];
      char* end = nullptr;
      const char* p = w.c_str();
      long f[3];
      for (int j = 0; j < 3; ++j) {
        f[j] = std::strtol(p, &end, 0);
        if (end == p || *end != (j < 2 ? ':' : '\0')) return usage(("--write " + w + " is not CYCLE:ADDR:DATA").c_str());
        p = end + 1;
      }
      if (f[0] < 0 || f[1] < 0 || f[1] > 63 || f[2] < 0 || f[2] > 0xFFFF)
        return usage(("--write " + w + ": cycle >= 0, address 0..63, data 0..0xFFFF").c_str());
      if (!stim.writes.empty() && f[0] < stim.writes.back().cycle) return usage("--write: cycles in order");
      stim.writes.push_back({f[0], static_cast<int>(f[1]), static_cast<int>(f[2])});
    } else if (a == "--frac") {
      if (!has_value || v < 1 || v > 63 || v != std::floor(v)) return usage("--frac needs k, 1..63");
      ++i;
      stim.frac_k = static_cast<int>(v);
    } else if (a == "--start-rise") {
      if (!has_value || v < 3 || v > 1000 || v != std::floor(v)) return usage("--start-rise needs a whole number, 3 or above");
      ++i;
      stim.start_rise = static_cast<int>(v);
    } else if (a == "--seed") {
      if (!has_value || v < 0 || v != std::floor(v) || v > 9e15) return usage("--seed needs a whole number, 0 or above");
      ++i;
      seed = static_cast<uint64_t>(v);
    } else if (a == "--cycles" || a == "--phase-step" || a == "--freq-step" || a == "--step-at") {
      if (!has_value) return usage((a + " needs a number").c_str());
      ++i;
      if (a == "--cycles") {
        if (v < 1 || v != std::floor(v)) return usage("--cycles needs a whole number above 0");
        cycles = static_cast<long>(v);
      } else if (a == "--phase-step") {
        stim.phase_step = v * 1e-12;
      } else if (a == "--freq-step") {
        stim.freq_step_ppm = v;
      } else {
        stim.step_at = v;
        step_at_given = true;
      }
    } else {
      return usage(("unknown argument " + a).c_str());
    }
  }
  if (stim.phase_step != 0 && stim.freq_step_ppm != 0) return usage("one step at a time");
  if (phase && long_lines) return usage("--phase or --long, not both");
  if (stim.frac_k && stim.switch_k) return usage("--frac or --switch, not both");
  if (stim.cold && (stim.frac_k || stim.switch_k)) return usage("--cold runs the sequencer: no --frac or --switch");
  if (stim.cold && stim.start_rise >= 0) return usage("--cold runs the sequencer: no --start-rise");
  if ((stim.phase_step != 0 || stim.freq_step_ppm != 0) && !step_at_given)
    return usage("a step needs --step-at");

  try {
    const hatch::Fit fit = hatch::Fit::read(fit_path);
    hatch::Pll pll(fit, stim, seed);
    if (!quiet) {
      std::printf("# hatch model, corner %s, f_ref_hz %.10g, lsb_ps %.6g, noise: %s, seed %llu\n", fit.corner.c_str(),
                  fit.f_ref, hatch::fit_lsb(fit) * 1e12, hatch::noise_summary(fit).c_str(),
                  static_cast<unsigned long long>(seed));
      std::printf(phase        ? "# cycle dco_cycles\n"
                  : long_lines ? (stim.cold ? "# cycle t_ref_ns t_fb-t_ref_ps e_obs_lsb/4 fc f_dco_hz e_c_lsb/16 cb lock frac_on "
                                              "dco_cycles ready cal_fail seq ds df\n"
                                            : "# cycle t_ref_ns t_fb-t_ref_ps e_obs_lsb/4 fc f_dco_hz e_c_lsb/16 cb lock frac_on "
                                              "dco_cycles\n")
                               : "# cycle t_ref_ns t_fb-t_ref_ps e_obs_lsb/4 fc f_dco_hz\n");
    }
    const auto began = std::chrono::steady_clock::now();
    for (long k = 0; k < cycles; ++k) {
      const hatch::Cycle c = pll.next();
      if (quiet) continue;
      if (phase) std::printf("%ld %.17g\n", c.k, c.dco_cycles);
      else if (long_lines && stim.cold)
        std::printf("%ld %.6f %+.4f %d %d %.3f %d %d %d %d %.17g %d %d %d %d %d\n", c.k, c.t_ref * 1e9, c.t_fb_ref * 1e12,
                    c.e_obs, c.fc, c.f_dco, c.e_c, c.cb, c.lock, c.frac_on, c.dco_cycles, c.ready, c.cal_fail, c.seq, c.ds, c.df);
      else if (long_lines)
        std::printf("%ld %.6f %+.4f %d %d %.3f %d %d %d %d %.17g\n", c.k, c.t_ref * 1e9, c.t_fb_ref * 1e12, c.e_obs, c.fc,
                    c.f_dco, c.e_c, c.cb, c.lock, c.frac_on, c.dco_cycles);
      else std::printf("%ld %.6f %+.4f %d %d %.3f\n", c.k, c.t_ref * 1e9, c.t_fb_ref * 1e12, c.e_obs, c.fc, c.f_dco);
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
    if (rate) std::printf("# %ld REF cycles in %.3f s on one core\nrate = %.4g\n", cycles, seconds, cycles / seconds);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "hatch_model: %s\n", e.what());
    return 1;
  }
  return 0;
}
