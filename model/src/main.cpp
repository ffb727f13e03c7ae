// hatch_model: runs the model from a fit file and prints one line a REF cycle.
//   hatch_model FIT [--cycles N] [--phase-step PS | --freq-step PPM] [--step-at T] [--quiet] [--rate]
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
               "[--quiet] [--rate]\n"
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
  bool quiet = false, rate = false, step_at_given = false;
  hatch::Stimulus stim;
  for (int i = 2; i < argc; ++i) {
    const std::string a = argv[i];
    double v = 0;
    const bool has_value = i + 1 < argc && number(argv[i + 1], v);
    if (a == "--quiet") {
      quiet = true;
    } else if (a == "--rate") {
      rate = true;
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
  if ((stim.phase_step != 0 || stim.freq_step_ppm != 0) && !step_at_given)
    return usage("a step needs --step-at");

  try {
    const hatch::Fit fit = hatch::Fit::read(fit_path);
    hatch::Pll pll(fit, stim);
    if (!quiet)
      std::printf("# hatch model, corner %s: cycle t_ref_ns t_fb-t_ref_ps e_obs_lsb/4 fc f_dco_hz\n",
                  fit.corner.c_str());
    const auto began = std::chrono::steady_clock::now();
    for (long k = 0; k < cycles; ++k) {
      const hatch::Cycle c = pll.next();
      if (!quiet)
        std::printf("%ld %.6f %+.4f %d %d %.3f\n", c.k, c.t_ref * 1e9, c.t_fb_ref * 1e12, c.e_obs, c.fc, c.f_dco);
    }
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - began).count();
    if (rate) std::printf("# %ld REF cycles in %.3f s on one core\nrate = %.4g\n", cycles, seconds, cycles / seconds);
  } catch (const std::exception& e) {
    std::fprintf(stderr, "hatch_model: %s\n", e.what());
    return 1;
  }
  return 0;
}
