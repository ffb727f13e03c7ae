// The fit file: one field a line, "name = value", '#' to the end of a line is a comment.
// Every field is required but cmp_offset_ps, the noise fields, the delay-line tables and zero_x_ps,
// and thresholds come either from tau_s_ps and tau_f_ps or from thresholds_ps; a missing, repeated, unknown or garbled field is an error
// that names it. The fields are listed in model/README.md.
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "hatch/pll.hpp"

namespace hatch {

std::array<Comparator, n_cmp> comparator_map() {
  // every (m, n) with m = 0..11, n = 3..10 whose threshold 5m - 4n lies in -16..+15 and that
  // some configuration c uses (n in [c+3, c+7], one representation per code): the union of
  // the four configurations, in ascending (m, n)
  std::set<std::pair<int, int>> used;
  for (int c = 0; c < 4; ++c)
    for (int t = -16; t <= 15; ++t)
      for (int n = c + 3; n <= c + 7; ++n)
        if ((t + 4 * n) % 5 == 0 && (t + 4 * n) / 5 >= 0 && (t + 4 * n) / 5 < 12)
          used.insert({(t + 4 * n) / 5, n});
  if (used.size() != n_cmp) throw std::logic_error("comparator map: not 52 comparators");
  std::array<Comparator, n_cmp> out{};
  int i = 0;
  for (const auto& mn : used) out[i++] = {mn.first, mn.second};
  return out;
}

namespace {

const std::set<std::string> known = {
    "corner", "f_ref_hz", "ref_delay_ps", "refbuf_delay_ps", "div_delay_ps", "fb_offset_ps",
    "f_dco_hz", "f_dco_cb", "f_dco_fc", "kdco_hz", "kcb_hz", "tau_s_ps", "tau_f_ps",
    "thresholds_ps", "cmp_offset_ps", "t_dth_ps", "ds", "df", "preload",
    "dco_pn_1mhz_dbc", "dco_flicker_corner_hz", "ref_jitter_fs", "tdc_noise_ps", "div_jitter_fs", "clk_jitter_fs",
    "line_s_ps", "line_f_ps", "zero_x_ps", "restart_delay_ps", "cmp_memory_ps"};

struct Fields {
  std::string name;
  std::map<std::string, std::string> value;
  std::map<std::string, int> line;

  [[noreturn]] void fail(const std::string& field, const std::string& why) const {
    auto at = line.find(field);
    throw FitError(name + (at != line.end() ? ":" + std::to_string(at->second) : "") + ": field " +
                   field + ": " + why);
  }
  const std::string& text(const std::string& field) const {
    auto it = value.find(field);
    if (it == value.end()) fail(field, "missing");
    return it->second;
  }
  double number(const std::string& field, const std::string& s) const {
    errno = 0;
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
      fail(field, "'" + s + "' is not a finite number");
    return v;
  }
  double real(const std::string& field) const { return number(field, text(field)); }
  double positive(const std::string& field) const {
    double v = real(field);
    if (!(v > 0)) fail(field, "must be above 0");
    return v;
  }
  long integer(const std::string& field, const std::string& s, long lo, long hi) const {
    errno = 0;
    char* end = nullptr;
    long v = std::strtol(s.c_str(), &end, 0);
    if (s.empty() || *end != '\0' || errno == ERANGE) fail(field, "'" + s + "' is not an integer");
    if (v < lo || v > hi)
      fail(field, s + " lies outside " + std::to_string(lo) + ".." + std::to_string(hi));
    return v;
  }
  long integer(const std::string& field, long lo, long hi) const {
    return integer(field, text(field), lo, hi);
  }
  std::vector<std::string> words(const std::string& field) const {
    std::istringstream in(text(field));
    std::vector<std::string> out;
    for (std::string w; in >> w;) out.push_back(w);
    return out;
  }
  // "code:tau code:tau ...": codes 0..511 strictly rising, delays in ps above 0, two pairs or more
  std::vector<std::pair<int, double>> line_table(const std::string& field) const {
    std::vector<std::pair<int, double>> out;
    for (const auto& pair : words(field)) {
      const auto colon = pair.find(':');
      if (colon == std::string::npos) fail(field, "'" + pair + "' is not CODE:TAU");
      const int code = static_cast<int>(integer(field, pair.substr(0, colon), 0, 511));
      const double tau = number(field, pair.substr(colon + 1));
      if (!(tau > 0)) fail(field, "'" + pair + "': the delay must be above 0");
      if (!out.empty() && code <= out.back().first) fail(field, "'" + pair + "': codes must rise");
      out.push_back({code, tau * 1e-12});
    }
    if (out.size() < 2) fail(field, std::to_string(out.size()) + " pairs, not 2 or more");
    return out;
  }
  std::array<double, n_cmp> list52(const std::string& field) const {
    auto w = words(field);
    if (w.size() != n_cmp)
      fail(field, std::to_string(w.size()) + " values, not " + std::to_string(n_cmp));
    std::array<double, n_cmp> out{};
    for (int i = 0; i < n_cmp; ++i) out[i] = number(field, w[i]) * 1e-12;
    return out;
  }
};

std::string trim(const std::string& s) {
  auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

}  // namespace

Fit Fit::parse(const std::string& text, const std::string& name) {
  Fields f;
  f.name = name;
  std::istringstream in(text);
  int n = 0;
  for (std::string raw; std::getline(in, raw);) {
    ++n;
    std::string s = trim(raw.substr(0, raw.find('#')));
    if (s.empty()) continue;
    auto eq = s.find('=');
    if (eq == std::string::npos)
      throw FitError(name + ":" + std::to_string(n) + ": not 'name = value': " + s);
    std::string key = trim(s.substr(0, eq)), val = trim(s.substr(eq + 1));
    if (!known.count(key)) throw FitError(name + ":" + std::to_string(n) + ": unknown field " + key);
    if (f.value.count(key)) throw FitError(name + ":" + std::to_string(n) + ": field " + key + " repeated");
    if (val.empty()) throw FitError(name + ":" + std::to_string(n) + ": field " + key + ": no value");
    f.value[key] = val;
    f.line[key] = n;
  }

  Fit fit;
  fit.corner = f.text("corner");
  fit.f_ref = f.positive("f_ref_hz");
  fit.ref_delay = f.real("ref_delay_ps") * 1e-12;
  fit.refbuf_delay = f.real("refbuf_delay_ps") * 1e-12;
  if (fit.refbuf_delay < 0) f.fail("refbuf_delay_ps", "must not be negative");
  fit.div_delay = f.real("div_delay_ps") * 1e-12;
  if (fit.div_delay < 0) f.fail("div_delay_ps", "must not be negative");
  fit.fb_offset = f.real("fb_offset_ps") * 1e-12;
  fit.f_dco = f.positive("f_dco_hz");
  fit.f_dco_cb = static_cast<int>(f.integer("f_dco_cb", 0, 31));
  fit.f_dco_fc = static_cast<int>(f.integer("f_dco_fc", 0, 255));
  fit.kdco_hz = f.positive("kdco_hz");
  fit.kcb_hz = f.positive("kcb_hz");
  // one step, or the start edge's four delays at dth = 0..3 (the transistor TDC's)
  const auto dth_words = f.words("t_dth_ps");
  if (dth_words.size() == 1) {
    fit.t_dth = f.real("t_dth_ps") * 1e-12;
    if (fit.t_dth < 0) f.fail("t_dth_ps", "must not be negative");
    for (int i = 0; i < 4; ++i) fit.dth_delay[i] = i * fit.t_dth;
  } else if (dth_words.size() == 4) {
    for (int i = 0; i < 4; ++i) fit.dth_delay[i] = f.number("t_dth_ps", dth_words[i]) * 1e-12;
    for (int i = 1; i < 4; ++i)
      if (!(fit.dth_delay[i] >= fit.dth_delay[i - 1])) f.fail("t_dth_ps", "the four delays must not fall with dth");
    fit.t_dth = (fit.dth_delay[3] - fit.dth_delay[0]) / 3;
  } else {
    f.fail("t_dth_ps", std::to_string(dth_words.size()) + " values, not 1 (a step) or 4 (the delays at dth = 0..3)");
  }
  fit.ds = static_cast<int>(f.integer("ds", 0, 511));
  fit.df = static_cast<int>(f.integer("df", 0, 511));
  if (std::fabs(fit.fb_offset) >= 0.5 / fit.f_ref) f.fail("fb_offset_ps", "beyond half a REF period");

  const bool taus = f.value.count("tau_s_ps") || f.value.count("tau_f_ps");
  const bool table = f.value.count("thresholds_ps");
  if (taus && table) f.fail("thresholds_ps", "given together with tau_s_ps and tau_f_ps; give one");
  if (table) {
    fit.threshold = f.list52("thresholds_ps");
  } else {
    // threshold of comparator (m, n): m tauS - n tauF (the plan's TDC arithmetic)
    const double tau_s = f.positive("tau_s_ps") * 1e-12, tau_f = f.positive("tau_f_ps") * 1e-12;
    if (!(tau_s > tau_f)) f.fail("tau_f_ps", "not below tau_s_ps");
    const auto map = comparator_map();
    for (int i = 0; i < n_cmp; ++i) fit.threshold[i] = map[i].m * tau_s - map[i].n * tau_f;
  }
  if (f.value.count("cmp_offset_ps")) {
    const auto off = f.list52("cmp_offset_ps");
    for (int i = 0; i < n_cmp; ++i) fit.threshold[i] += off[i];
  }

  // delay-line tables: both or neither
  const bool line_s = f.value.count("line_s_ps"), line_f = f.value.count("line_f_ps");
  if (line_s != line_f) f.fail(line_s ? "line_s_ps" : "line_f_ps", std::string("given without ") + (line_s ? "line_f_ps" : "line_s_ps"));
  if (line_s) {
    fit.line_s = f.line_table("line_s_ps");
    fit.line_f = f.line_table("line_f_ps");
  }
  if (f.value.count("restart_delay_ps")) {
    fit.restart_delay = f.real("restart_delay_ps") * 1e-12;
    if (fit.restart_delay < 0 || fit.restart_delay >= 0.5 / fit.f_ref)
      f.fail("restart_delay_ps", "must lie in 0 .. half a REF period");
  }
  if (f.value.count("zero_x_ps")) {
    fit.zero_x = f.real("zero_x_ps") * 1e-12;
    fit.has_zero_x = true;
  }

  // noise: a field not given leaves its source out
  auto optional_rms = [&](const char* field, double unit) {
    if (!f.value.count(field)) return 0.0;
    const double v = f.real(field);
    if (v < 0) f.fail(field, "must not be negative");
    return v * unit;
  };
  fit.ref_jitter = optional_rms("ref_jitter_fs", 1e-15);
  fit.tdc_noise = optional_rms("tdc_noise_ps", 1e-12);
  fit.cmp_memory = optional_rms("cmp_memory_ps", 1e-12);
  fit.div_jitter = optional_rms("div_jitter_fs", 1e-15);
  fit.clk_jitter = optional_rms("clk_jitter_fs", 1e-15);
  if (f.value.count("dco_pn_1mhz_dbc")) {
    const double l = f.real("dco_pn_1mhz_dbc");
    if (!(l < -40)) f.fail("dco_pn_1mhz_dbc", "must be below -40 dBc/Hz");
    fit.dco_pn_1mhz = std::pow(10.0, l / 10);
  }
  if (f.value.count("dco_flicker_corner_hz")) {
    if (!f.value.count("dco_pn_1mhz_dbc")) f.fail("dco_flicker_corner_hz", "given without dco_pn_1mhz_dbc");
    fit.dco_flicker_corner = optional_rms("dco_flicker_corner_hz", 1);
    if (fit.dco_flicker_corner > 50e6) f.fail("dco_flicker_corner_hz", "above 50 MHz");
  }

  const auto w = f.words("preload");
  for (const auto& pair : w) {
    auto colon = pair.find(':');
    if (colon == std::string::npos) f.fail("preload", "'" + pair + "' is not ADDRESS:DATA");
    int a = static_cast<int>(f.integer("preload", pair.substr(0, colon), 0, 63));
    int d = static_cast<int>(f.integer("preload", pair.substr(colon + 1), 0, 0xFFFF));
    fit.preload.push_back({a, d});
  }
  return fit;
}

double line_tau(const std::vector<std::pair<int, double>>& table, int code) {
  if (table.size() < 2) throw std::runtime_error("a delay-line table needs two pairs or more");
  size_t j = 1;                                    // the segment (j - 1, j) holding code, or an end one
  while (j + 1 < table.size() && code > table[j].first) ++j;
  const auto& a = table[j - 1];
  const auto& b = table[j];
  return a.second + (b.second - a.second) * (code - a.first) / (b.first - a.first);
}

std::array<double, n_cmp> thresholds_at(const Fit& fit, int ds, int df) {
  if (ds == fit.ds && df == fit.df) return fit.threshold;
  if (fit.line_s.empty() || fit.line_f.empty())
    throw std::runtime_error("the logic moved ds, df to " + std::to_string(ds) + ", " + std::to_string(df) +
                             "; the fit's thresholds hold at " + std::to_string(fit.ds) + ", " + std::to_string(fit.df) +
                             " and it gives no line_s_ps, line_f_ps");
  const double ts = line_tau(fit.line_s, ds), tf = line_tau(fit.line_f, df);
  if (!(ts > 0) || !(tf > 0))
    throw std::runtime_error("the delay-line tables give a cell delay not above 0 at ds = " + std::to_string(ds) +
                             ", df = " + std::to_string(df));
  const double dts = ts - line_tau(fit.line_s, fit.ds), dtf = tf - line_tau(fit.line_f, fit.df);
  const auto map = comparator_map();
  std::array<double, n_cmp> out{};
  for (int i = 0; i < n_cmp; ++i) out[i] = fit.threshold[i] + map[i].m * dts - map[i].n * dtf;
  return out;
}

double fit_lsb(const Fit& fit) {
  const auto map = comparator_map();
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  for (int i = 0; i < n_cmp; ++i) {
    const double x = 5 * map[i].m - 4 * map[i].n, y = fit.threshold[i];
    sx += x, sy += y, sxx += x * x, sxy += x * y;
  }
  const double lsb = (n_cmp * sxy - sx * sy) / (n_cmp * sxx - sx * sx);
  if (!(lsb > 0)) throw FitError("the fit's thresholds do not rise with their codes");
  return lsb;
}

std::string noise_summary(const Fit& fit) {
  char buf[256];
  std::string out;
  auto add = [&](const std::string& part) { out += (out.empty() ? "" : "; ") + part; };
  if (fit.dco_pn_1mhz > 0) {
    std::snprintf(buf, sizeof buf, "dco %.2f dBc/Hz at 1 MHz, flicker corner %.4g Hz",
                  10 * std::log10(fit.dco_pn_1mhz), fit.dco_flicker_corner);
    add(buf);
  }
  if (fit.ref_jitter > 0) std::snprintf(buf, sizeof buf, "ref %.4g fs rms", fit.ref_jitter * 1e15), add(buf);
  if (fit.tdc_noise > 0) std::snprintf(buf, sizeof buf, "tdc %.4g ps rms", fit.tdc_noise * 1e12), add(buf);
  if (fit.div_jitter > 0) std::snprintf(buf, sizeof buf, "div %.4g fs rms", fit.div_jitter * 1e15), add(buf);
  if (fit.clk_jitter > 0) std::snprintf(buf, sizeof buf, "clk %.4g fs rms", fit.clk_jitter * 1e15), add(buf);
  return out.empty() ? "none" : out;
}

Fit Fit::read(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw FitError(path + ": can't read the fit file");
  std::ostringstream text;
  text << in.rdbuf();
  return parse(text.str(), path);
}

}  // namespace hatch
