# hatch-vernier model

An event-driven C++17 model of the PLL around the Verilated logic `hatch_ctrl` (`rtl/*.sv`),
built as the library `build/libhatch.a` (header `model/include/hatch/pll.hpp`, class
`hatch::Pll`) and the driver `build/hatch_model`. It runs the same logic, with the same
register writes and the same LFSR states, as the transistor loop bench, so that the two can be
compared cycle by cycle.

    make model        # Verilator into build/vobj, then g++ -std=c++17 -O2
    make bench        # 3 M REF cycles in lock: prints rate = REF cycles/s on one core
    make model-test   # C++ tests (build/model_tests), then tests/test_model_cli.py, tests/test_compare.py

## Blocks and equations (`model/src/pll.cpp`)

| block | equation |
|---|---|
| `RefSource` | phi_ref(t) = f_ref (t - ref_delay) before t_step; after it, f_ref (t - ref_delay - phase_step) + f_ref dppm (t - t_step); REF_CK rises at phi_ref = k plus refbuf_delay, falls half a period later |
| `Dco` | f_dco(cb, fc) = f_dco0 - kdco_hz (fc - fc0) - kcb_hz (cb - cb0); phi_dco(t) = phi_dco(t0) + f_dco (t - t0), codes constant between events |
| `Divider` | a count of N = 31 + div_sel DCO cycles ends in FB, div_delay later at the TDC; div_sel is sampled 20 DCO cycles into a count (program count 4) and sets the next count (one count of latency, DR-6); fbcnt is the 2-bit Gray count of FB |
| `Tdc` | x = t_fb - t_ref - dth t_dth (the start edge is delayed by the dither); q[i] = 1 when x < threshold[i], threshold[i] = m_i tauS - n_i tauF (+ offset_i) on the map of `tools/tdc_map.py`; t_fb is the FB edge nearest the REF_CK rise |
| `Logic` | `model/hatch_model_top.sv`: hatch_ctrl behind 52 retiming flops clocked on the REF_CK fall, so the logic sees q as the transistor TDC delivers it; evaluated at each REF_CK rise and fall, each FB edge (DR-12) and each register-bus change |

The register bus repeats the loop bench's vectors: reset released at 0.2 ns, a 20 GHz pclk
from 0.25 ns, three idle periods, then the preload's writes in order. Cycle 0 is the fourth
REF_CK rise after 0.2 ns, as in the loop bench. The DCO starts when the last write is done: its
frequency from the logic's cb and fc, its phase such that FB reaches the TDC fb_offset after
cycle 0's rise. The logic's fc changes the DCO at the REF_CK rise that registers it.

## Command line

    hatch_model FIT [--cycles N] [--phase-step PS | --freq-step PPM] [--step-at T] [--quiet] [--rate]
    hatch_model --map

- `--cycles N`: cycles 0 to N - 1 (default 11: the loop bench's 0 to 10).
- `--phase-step PS`: from the step on, the reference source is delayed by PS picoseconds (> 0: later REF_CK, t_fb - t_ref falls by PS).
- `--freq-step PPM`: from the step on, the reference frequency is raised by PPM parts per million.
- `--step-at T`: the step's time in the source, T REF periods after cycle 0's REF_CK rise (> 0). Run A: `--phase-step 60 --step-at 5.25` (the loop bench's step after cycle 5, at the sine's crest); run B: `--freq-step 1000 --step-at T` with the bench's own step time (2.25 puts it at the crest after cycle 2's rise, as run A's).
- `--quiet`: no cycle lines; `--rate`: prints `rate = R` (REF cycles per second of the run on one core) at the end.
- `--map`: prints `i m n` for each comparator q[i].

Exit status: 0; 1 when the fit can't be read or the run fails (the message on stderr names the
field); 2 for a bad argument.

## Output

A comment line starting with `#`, then one line a REF cycle k (REF_CK rise k to rise k + 1):

    k t_ref_ns t_fb-t_ref_ps e_obs fc f_dco_hz

- `t_ref_ns`: REF_CK's rise k, ns; `t_fb-t_ref_ps`: t_fb - t_ref with the nearest FB edge, ps.
- `e_obs`: the logic's error of conversion k, signed LSB/4 (e_obs = 4 code + 2 + dth), as registered at rise k + 1.
- `fc`, `f_dco_hz`: the fine code and the DCO frequency from rise k to rise k + 1.

The library's `hatch::Cycle` holds the same, plus `div_sel` (from rise k to rise k + 1) and
`n_div` (N of the count whose FB conversion k used).

`benches/hatch/compare.py` reads this (`read_model`, `run_model`) and compares runs
(`step_error_pct`): the change since the first cycle after the step (run A: 6; run B: 3), taken
as the mean of cycles 8 to 10, model minus transistors, over the transistors' change.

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
| `t_dth_ps` | ps | start-edge delay of one dither step (LSB/4 by the plan) |
| `ds`, `df` | code | delay-line codes at which the thresholds hold; the preload must set them |
| `preload` | hex | register writes `ADDRESS:DATA`, in bus order (the loop bench's: CTRL, CB, FC_BASE, INTEG, DS, DF, NORM) |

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
| `t_dth_ps` | the dither step of the transistor TDC; (tau_s - tau_f) / 4 by the plan |
| `div_delay_ps` | from the tank's zero crossing that ends a count to FB at the TDC (pass 1) |
| `preload` | `writes` of `loop_run`, in order |
