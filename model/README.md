# hatch-vernier model

An event-driven C++17 model of the PLL around the Verilated logic `hatch_ctrl` (`rtl/*.sv`),
built as the library `build/libhatch.a` (header `model/include/hatch/pll.hpp`, class
`hatch::Pll`) and the driver `build/hatch_model`. It runs the same logic, with the same
register writes and the same LFSR states, as the transistor loop bench, so that the two can be
compared cycle by cycle.

    make model        # Verilator into build/vobj, then g++ -std=c++17 -O2
    make bench        # 3 M REF cycles in lock: prints rate = REF cycles/s on one core
    make bench-noise  # the same with every noise source on (the plan's figures)
    make model-test   # C++ tests (build/model_tests), then the Python tests of the driver, the
                      # comparison, the noise measurements, the mode switch and the cold start

## Blocks and equations (`model/src/pll.cpp`)

| block | equation |
|---|---|
| `RefSource` | phi_ref(t) = f_ref (t - ref_delay) before t_step; after it, f_ref (t - ref_delay - phase_step) + f_ref dppm (t - t_step); REF_CK rises at phi_ref = k plus refbuf_delay plus j_k (white, `ref_jitter_fs` rms), falls half a period later |
| `Dco` | f_dco(cb, fc) = f_dco0 - kdco_hz (fc - fc0) - kcb_hz (cb - cb0); phi_dco(t) = phi_dco(t0) + f_dco (t - t0), codes constant between events; at each REF_CK rise the phase takes the kick of `DcoNoise` over the cycle |
| `DcoNoise` | white FM: S_df = 2 L1 (1 MHz)^2, var(dphi) = S_df tau / 2 cycles^2 over tau; flicker FM: S_df f_c / f from 16 Ornstein-Uhlenbeck frequency processes, poles 100 Hz to 21.5 MHz, three a decade, each of variance S_df f_c ln(10^(1/3)) (1/f within 0.2 dB from 1 kHz to 1 MHz) |
| `Divider` | a count of N = 31 + div_sel DCO cycles ends in FB, div_delay later (+ white jitter, `div_jitter_fs` rms) at the TDC; div_sel is sampled 20 DCO cycles into a count (program count 4) and sets that count's N (the divsel bench's rule, DR-6): a carry registered at REF edge m lengthens the count that ends near edge m + 2, as the canceller predicts; fbcnt is the 2-bit Gray count of FB rises. Restart (DR-25, DR-38): from the REF_CK rise that raises the logic's restart no count ends (prescaler in its load state, o low; counters in count 0, FB high, mc low; fbcnt steps once if FB was low, counts 4 to 6, 19 or more DCO cycles into the count, and then holds); released at rise t_rel, the first DCO edge after t_rel + restart_delay (e0) sees the release, the prescaler's output rises at e3 and takes the counters to count 1, and counts 1 to 6 take 26 + div_sel cycles: FB_first = t(phi_dco = floor(phi_dco(t_rel + restart_delay)) + 30 + div_sel) + div_delay (a count of N begun at the virtual edge e(-2), its div_sel sampled 20 cycles in), one REF period after t_rel at N = 31 and at N = 32; counts of N from there |
| `Tdc` | x = t_fb - t_ref - d[dth] (the start edge is delayed by the dither: d[dth] = dth t_dth, or the fit's four delays); under cal_zero x = zero_x - d[dth] (the zero-input mux); q[i] = 1 when x + n_i < threshold[i] (+ h/2 when comparator i last read 1, - h/2 when it last read 0: the latch's memory h, `cmp_memory_ps`), n_i white (`tdc_noise_ps` rms, each comparator and conversion), threshold[i] = m_i tauS - n_i tauF (+ offset_i) on the map of `tools/tdc_map.py` at the fit's ds, df; at the logic's ds, df: threshold[i] + m_i (tauS(ds) - tauS(fit ds)) - n_i (tauF(df) - tauF(fit df)) from the line tables, re-sorted only when a code changes; the codes and cal_zero of a conversion are the logic's after the rise that starts it; t_fb is the FB edge nearest the REF_CK rise |
| `Output` | the sampling clock's edge near ideal rise k comes o_k late (the output chain, `clk_jitter_fs`): its phase there is phi_dco - f_dco o_k, o_k = clk_jitter sqrt(f_ref / f_clk) g_k with f_clk = f_dco / 2 and g_k white (a white edge jitter spread over 0..f_clk / 2 puts that share in 0..f_ref / 2, where the REF-rate samples hold it all); it is in `dco_cycles` only, not in the loop |
| `Logic` | `model/hatch_model_top.sv`: hatch_ctrl behind 52 retiming flops clocked on the REF_CK fall, so the logic sees q as the transistor TDC delivers it; evaluated at each REF_CK rise and fall, each FB edge (DR-12) and each register-bus change; the cancelled error e_c is brought out for the mode switch, the sequencer's state for the cold start |

Every random source has its own generator (xoshiro256** seeded from `--seed` and the source),
so a run is the same for the same seed, and leaving one source out does not move the others.
The TDC's and the fine bank's quantisation are there by construction (52 thresholds, integer
fc). A noise field left out of the fit leaves its source out; the run's header names the
sources it has.

The register bus repeats the loop bench's vectors: reset released at 0.2 ns, a 20 GHz pclk
from 0.25 ns, three idle periods, then the preload's writes in order. Cycle 0 is the fourth
REF_CK rise after 0.2 ns, as in the loop bench, or the rise that `--start-rise` names. The DCO starts when the last write is done: its
frequency from the logic's cb and fc, its phase such that FB reaches the TDC fb_offset after
cycle 0's rise (a cold start: at the start of a count). The logic's cb and fc change the DCO
at the REF_CK rise that registers them.

## Command line

    hatch_model FIT [--cycles N] [--phase-step PS | --freq-step PPM] [--step-at T] [--seed S]
                    [--frac K | --switch K:IN:OUT | --cold ADDR:DATA[,ADDR:DATA...]]
                    [--write CYCLE:ADDR:DATA]... [--start-rise N] [--phase | --long] [--quiet] [--rate]
    hatch_model --map

- `--cycles N`: cycles 0 to N - 1 (default 11: the loop bench's 0 to 10).
- `--phase-step PS`: from the step on, the reference source is delayed by PS picoseconds (> 0: later REF_CK, t_fb - t_ref falls by PS).
- `--freq-step PPM`: from the step on, the reference frequency is raised by PPM parts per million.
- `--step-at T`: the step's time in the source, T REF periods after cycle 0's REF_CK rise (> 0). Run A: `--phase-step 60 --step-at 5.25` (the loop bench's step after cycle 5, at the sine's crest); run B: `--freq-step 1000 --step-at T` with the bench's own step time (2.25 puts it at the crest after cycle 2's rise, as run A's).
- `--seed S`: the seed of every random source (default 1).
- `--frac K`: fractional mode N = 31 + K/64 (K = 1..63) from the start, canceller and its
  sign-LMS on, dither and configuration modulator as the preload sets them: the preload with
  frac_en, canc_en and canc_lms set and loop_en cleared in CTRL, cb and FC_BASE for
  (31 + K/64) f_ref from the fit's DCO, INTEG 0, KFRAC = K, CG = T_dco / LSB,
  KN = f_ref / 64 / kdco_hz and BSTEP = kcb_hz / kdco_hz; the held loop takes the ratio at
  once, and CTRL with loop_en is written in cycle 0 (when the preload sets it).
- `--switch K:IN:OUT`: from the preload's integer mode, fractional mode K requested in cycle IN
  (CG, KN = f_ref / 64 / kdco_hz, BSTEP, KFRAC, then CTRL with frac_en, canc_en, canc_lms and
  band_auto, so that a wide change steps cb) and integer mode requested again in cycle OUT
  (CTRL without frac_en).
- `--cold ADDR:DATA[,ADDR:DATA...]`: a cold start from reset: these writes, in bus order, instead
  of the fit's preload, CTRL with seq_en among them (for example `0x04:314,0x05:282,0x00:0x2046`:
  the seeds DS, DF, then seq_en, nsel, dsm_en, dither_en: integer N = 32). The DCO starts when
  they are done, at the start of a count, at the logic's cb (CB's reset value 16 unless
  written) and fc; the logic's sequencer runs the rest (bias, band search with the counters'
  restarts, lock, KN, ramp, delay calibration, offset trim, lock, the wanted ratio, ready).
  Calibration moves ds, df (the fit's line tables) and the trim converts under cal_zero (the
  fit's zero_x_ps); without them the run stops. Not with `--frac` or `--switch`. Band search
  reads the first FB after each restart a REF period after the release, so it needs the fit's
  restart_delay_ps: on `tests/cases/fit_cold_tt.fit` with f_dco_cb swept over 0..31, every
  band reaches ready in its own band for restart_delay_ps 250 to 550 ps and 5 of 32 at 0.
- `--write CYCLE:ADDR:DATA`: a register write 2.5 ns after cycle CYCLE's REF_CK rise; repeated,
  in cycle order.
- `--start-rise N`: cycle 0 is REF_CK rise N after the reset's release (0 the first; N >= 3;
  without it, 3), as the loop decks place it (failure 94: N = 4, the fifth rise). The preload's
  CTRL is written with loop_en clear and, when the preload sets loop_en, CTRL with it 2.5 ns
  after rise N - 2, as the decks write it; the logic's two-flop synchroniser then starts the
  loop at cycle 0's rise, as with cycle 0 at the fourth rise and loop_en in the preload
  (`--frac`'s CTRL write in cycle 0 moves there too). Not with `--cold`. The model's tests
  check that the cycles are the same as at the fourth rise (no dither, configuration modulator
  or noise) and that a loop started two cycles late is told apart.
- `--phase`: cycle lines `k dco_cycles` instead (below); `--long`: the cycle lines with five
  columns more.
- `--quiet`: no cycle lines; `--rate`: prints `rate = R` (REF cycles per second of the run on one core) at the end.
- `--map`: prints `i m n` for each comparator q[i].

Exit status: 0; 1 when the fit can't be read or the run fails (the message on stderr names the
field); 2 for a bad argument.

## Output

Two comment lines starting with `#` (the first names the corner, `f_ref_hz`, `lsb_ps` the fit's
LSB, the noise sources or `noise: none`, and the seed), then one line a REF cycle k (REF_CK
rise k to rise k + 1):

    k t_ref_ns t_fb-t_ref_ps e_obs fc f_dco_hz                                      (default)
    k dco_cycles                                                                   (--phase)
    k t_ref_ns t_fb-t_ref_ps e_obs fc f_dco_hz e_c cb lock frac_on dco_cycles     (--long)
    ... dco_cycles ready cal_fail seq ds df                                       (--long --cold)

- `t_ref_ns`: REF_CK's rise k, ns; `t_fb-t_ref_ps`: t_fb - t_ref with the nearest FB edge, ps.
- `e_obs`: the logic's error of conversion k, signed LSB/4 (e_obs = 4 code + 2 + dth), as registered at rise k + 2
  (three cycles of latency: q is registered raw at rise k + 1, decoded and cancelled in cycle k + 1,
  e_obs and e_c registered at rise k + 2, the fine code at rise k + 3).
- `fc`, `f_dco_hz`: the fine code and the DCO frequency from rise k to rise k + 1.
- `dco_cycles`: the DCO cycles from the ideal rise k to the ideal rise k + 1, the ideal rises at
  k T_ref + ref_delay + refbuf_delay (no jitter, no step): the DCO's phase against the clock's
  own time base, printed to 17 digits.
- `e_c`: the cancelled error of conversion k that the PI filter takes, LSB/16, as registered at rise k + 2; `cb`: the
  coarse band; `lock`, `frac_on`: the lock detector and the accumulator (fractional mode in
  effect) at rise k + 1.
- `ready`, `cal_fail`, `seq`: the sequencer's ready, cal_fail and state (IDLE 0, BIAS 1, BAND 2,
  LOCK1 3, STEP 4, RAMP 5, DCAL 6, TRIM 7, LOCK2 8, FINAL 9, RUN 10, HOLD 11) at rise k + 1;
  `ds`, `df`: the delay-line codes of conversion k.

The library's `hatch::Cycle` holds the same, plus `div_sel` (from rise k to rise k + 1),
`n_div` (N of the count whose FB conversion k used), `restart` (from rise k to rise k + 1) and
`zero` (conversion k under cal_zero).

`benches/hatch/compare.py` reads this (`read_model`, `run_model`) and compares runs
(`step_error_pct`): the change since the first cycle after the step (run A: 6; run B: 3), taken
as the mean of cycles 8 to 10, model minus transistors, over the transistors' change.

## Noise, spurs and the mode switch (`benches/hatch/noise.py`, `benches/hatch/modes.py`)

For a `pll` bench, each from the fit file it writes:

| entry | runs | returns | the fit must hold |
|---|---|---|---|
| `noise.jitter_row(fit)` | one run of 4096 + 2^18 cycles, `--phase`, the first 4096 dropped | `jitter_ps` (sampling clock, 10 kHz to 50 MHz), `model_ps`, `dco_fold_ps` | the loop bench's fields and all five noise fields |
| `noise.spur_row(fit)` | k = 1..63, `--frac k --phase` (and `extra` arguments), 4096 + 65536 cycles each, the first 4096 dropped | `spur_dbc` (worst over k and offsets, sampling clock), `k`, `f_hz`, `per_k` | as above; at ss, `thresholds_ps` (or `cmp_offset_ps`) from the tdc bench; noise fields optional |
| `noise.dco_noise_fields(f0, a, b, f)` | nothing | `dco_pn_1mhz_dbc`, `dco_flicker_corner_hz` from the DCO's timing spectrum S_x(f) = (a + b(f)) / (2 pi f)^2, b given at f | |
| `noise.jitter_by_source(fit)` | the jitter row's run, then one run a source alone with the quantisation | `{all, quantisation, dco, ref, tdc, div, clk}` in ps, and each run's L(f) | as the jitter row |
| `modes.switch_row(fit)` | r = 0..63, `--switch 63:1000:3000+r --long`, 1000 cycles after | `switch_error_ps` (peak abs(e_c) LSB / 16 from the request in to the end), `r`, `cycle`, `per_r`, `back` | the loop bench's fields; the preload must write CTRL |

A run that asks for what the fit does not hold stops with a message (exit 1): delay-line codes
moved off the fit's `ds`, `df` without `line_s_ps`, `line_f_ps`, and a conversion under
cal_zero without `zero_x_ps`.

`modes.coldstart_us(rows)` measures a `--long` run's time from the reset's release (0.2 ns) to
the REF_CK rise from which the lock detector stays locked to the end (64 cycles at least).

## Cold start (`benches/hatch/cold.py`)

`cold.cold_row(fit)` runs `--cold 0x04:DS,0x05:DF,0x00:0x2046 --long` (the seeds are the fit's
ds, df; integer N = 32) for 16000 cycles and returns

| key | what |
|---|---|
| `coldstart_us` | (t_ref(k_ready + 1) - 0.2 ns) / 1 us: k_ready is the first cycle whose line has ready = 1 (registered at rise k_ready + 1); ready must hold to the end |
| `spe_ps` | mean of t_fb - t_ref over 4096 cycles from k_ready + 1 + 1024, each locked, ready and integer; > 0: FB lags REF |
| `ready_cycle`, `t_ready_ns`, `spe_window`, `settle_cycles`, `cb`, `ds`, `df`, `lsb_ps`, `cycles`, `model_cpu_s` | what they were measured from |

A run that never reaches ready (the message names the sequencer's last state, cal_fail, cb and
lock), an unlocked window, a missing model or fit or garbled output raise `cold.ColdError`.
The trim reads zero_x through the dither in bins of LSB/4, so after it the loop holds FB
anywhere in the bin that holds zero_x; spe_ps is within LSB/4 of zero_x, not at it.

Jitter: the sampling clock's phase theta_k = pi sum (n_j - mean n) from `dco_cycles`; Welch,
periodic Hann, segments of 2^15 with half overlap, one-sided density. The samples come once a
REF cycle, so the band's spectrum holds all the clock's noise above 50 MHz folded into it; the
DCO's free-running part of that is known from the fit (white and flicker FM, both exact for the
model's random walk) and taken off: jitter^2 = integral of S from 10 kHz to 50 MHz - fold.
The other sources' noise above 50 MHz stays in, so the figure is an upper bound by that much.
Spurs: on the grid m f_ref / 64, the power of the tone's bin and its two neighbours, 10 log10(P / 2);
the noise in those bins counts as spur (an upper bound). The module texts give the equations.

## Fit file

Plain text, one field a line, `name = value`; `#` to the end of a line is a comment. A missing,
repeated, unknown or garbled field stops the model with a message naming it; so do thresholds
given both ways, and delay-line codes that the preload does not set. `compare.fit_text` writes
one from a dict.

| field | unit | meaning |
|---|---|---|
| `corner` | text | the corner the fit is from |
| `f_ref_hz` | Hz | reference frequency |
| `ref_delay_ps` | ps | the source's rising zero crossings at ref_delay + k T_ref (the loop bench's source delay) |
| `refbuf_delay_ps` | ps | REF_CK rises this long after the source's crossing |
| `div_delay_ps` | ps | FB at the TDC this long after the DCO edge that ends a count |
| `fb_offset_ps` | ps | t_fb - t_ref at cycle 0 (started in lock; within half a REF period) |
| `f_dco_hz` | Hz | DCO frequency at `f_dco_cb`, `f_dco_fc`; the loop deck's own (its time step, DR-23) |
| `f_dco_cb`, `f_dco_fc` | code | the codes of `f_dco_hz` |
| `kdco_hz` | Hz | frequency step a fine code (> 0; frequency falls as fc rises) |
| `kcb_hz` | Hz | frequency step a coarse code (> 0; frequency falls as cb rises) |
| `tau_s_ps`, `tau_f_ps` | ps | slow and fast line delays a cell: threshold of (m, n) = m tauS - n tauF |
| `thresholds_ps` | ps | instead of the two above: 52 thresholds in q order |
| `cmp_offset_ps` | ps | optional: 52 offsets added to the thresholds, in q order |
| `cmp_memory_ps` | ps | optional: each comparator's threshold sits this much higher after it read 1 than after it read 0 (the saff's latch holds its last decision); every comparator starts as if it last read 0; left out, none |
| `t_dth_ps` | ps | start-edge delay of one dither step (LSB/4 by the plan); or four values, the start edge's delays at dth = 0, 1, 2, 3 (the transistor TDC's, rising) |
| `ds`, `df` | code | delay-line codes at which the thresholds hold; the preload must set them, unless the two tables below are given |
| `line_s_ps`, `line_f_ps` | code:ps | optional, both or neither: each line's cell delay with every comparator loading against its code, `code:tau` pairs (code 0..511, strictly rising, two or more), e.g. `0:98.1 128:90.2 256:80.0 384:74.9 511:70.3`; linear between pairs, the end segments beyond. With them the thresholds follow the logic's ds, df: threshold_i(ds, df) = threshold_i + m_i (tauS(ds) - tauS(fit ds)) - n_i (tauF(df) - tauF(fit df)); without them a ds or df off the fit's stops the run |
| `zero_x_ps` | ps | optional: the input x = t_stop - t_start the TDC converts while cal_zero is high (the zero-input mux feeds the start edge to the fast line), before the dither's start-edge delay; without it a conversion under cal_zero stops the run |
| `preload` | hex | register writes `ADDRESS:DATA`, in bus order (the loop bench's: CTRL, CB, FC_BASE, INTEG, DS, DF, NORM) |
| `dco_pn_1mhz_dbc` | dBc/Hz | optional: the free-running DCO's L(1 MHz) from its carrier, the white-FM (1/f^2) part, from the ISF and .noise; left out, no DCO noise |
| `dco_flicker_corner_hz` | Hz | optional, only with the above: where its 1/f^3 part meets the 1/f^2 part; left out, no flicker |
| `ref_jitter_fs` | fs | optional: rms jitter of each REF_CK edge, source and buffer, white; left out, none |
| `tdc_noise_ps` | ps | optional: rms noise of each comparator at each conversion, referred to x; left out, none |
| `div_jitter_fs` | fs | optional: rms jitter of each FB edge, prescaler, counters and the FB path, white; left out, none |
| `clk_jitter_fs` | fs | optional: rms jitter of each clk_adc edge from the output chain (clkdiv2, clkbuf), white over 0..f_clk / 2; each REF sample of the clock's phase takes its in-band share, o_k = clk_jitter sqrt(f_ref / f_clk) g_k; left out, none |
| `restart_delay_ps` | ps | optional: the restart's fall reaches the prescaler's retiming flop this long after the REF_CK rise that releases it (the logic's clock to output and the wire, less the flop's setup), 0 .. T_ref / 2; left out, 0 |

Numbers take C syntax (`3.2e9`, `0x24EC`). Example: `tests/cases/fit_nominal.fit`.

## From the loop bench

What each field is in `benches/hatch/loop.py`'s terms, for a fit written by the bench itself
(nothing is kept between benches):

| field | loop bench |
|---|---|
| `ref_delay_ps`, `refbuf_delay_ps` | `ref_delay` (the source's delay of runs A and B) and `d_buf` |
| `fb_offset_ps` | the run's t_FB - t_REF at cycle 0 |
| `f_dco_hz`, `f_dco_cb`, `f_dco_fc`, `kdco_hz` | the tuned codes and KDCO of `tune()`; the frequency at the loop deck's own step, for example 32 over pass 1's last feedback period (DR-23) |
| `kcb_hz` | the band step from the tune decks' f_mid of adjacent bands, or the dco bench's |
| `tau_s_ps`, `tau_f_ps`, `ds`, `df` | `line_codes()` of the tdc bench; or `thresholds_ps` per comparator |
| `t_dth_ps` | the dither step of the transistor TDC, or its four start-edge delays (the pll bench: the mean shift of the 52 thresholds in taps-only TDC decks at dth = 0..3, `tdcnoise.dither_delays`); (tau_s - tau_f) / 4 by the plan |
| `div_delay_ps` | from the tank's zero crossing that ends a count to FB at the TDC (pass 1) |
| `preload` | `writes` of `loop_run`, in order |
| `line_s_ps`, `line_f_ps` | the tdc bench's line runs (each line loaded as in the TDC) at codes over 0..511, with pairs on both sides of each range boundary (127/128, 255/256, 383/384: a range step drops the delay) |
| `zero_x_ps` | the TDC on transistors with cal_zero high: the x whose code it gives (the pll bench) |
| `restart_delay_ps` | the divsel bench's restart deck (release to the first FB over one DCO period of release phases, N = 31 at 3.1 GHz and N = 32 at 3.2 GHz), the least of each delay less 29 + div_sel DCO periods, less div_delay: `divsel.restart_delay(corner, div_delay)`, one transient of eight copies up to their first FB; the pll bench runs the same copies one deck a copy (`pllrows.restart_delay`) |
| noise fields | the pll bench's ISF and .noise: L(1 MHz) and flicker corner of the DCO with the bias's noise through the pushing; the refbuf's and the source's jitter; the comparators' noise (a saff's .noise in its integration phase over the fast tap's slope), the dividers' and the output chain's jitter (their path devices' .noise at each node's crossing): `benches/hatch/tdcnoise.py` |
