# hatch-vernier

hatch-vernier is a fractional-N all-digital PLL for SKY130 that clocks the high-speed ADC of a
mixed-signal receiver chip. An LC DCO runs from 3.10 to 3.20 GHz, and a TSPC divide-by-two
and buffer give the ADC a complementary 1.55 to 1.60 GHz sampling clock from a 100 MHz
reference. The phase detector is a two-dimensional Vernier TDC: two tunable delay lines
(tauS = 75 ps, tauF = 60 ps, LSB 15 ps), 52 sense-amplifier flip-flop comparators on a spiral
map with a retiming flop each, and four folding configurations that a second-order
delta-sigma picks each cycle. TSPC dividers (a 4/5 prescaler with program and swallow
counters, both held by a restart that a flop of the logic releases after a REF edge) divide by 31 or 32. The logic (SystemVerilog on
sky130_fd_sc_hd at 100 MHz) starts the PLL, searches the DCO's band, calibrates the TDC's
delays and offset, filters the phase error in a proportional-integral loop near 1.2 MHz with
three REF cycles of latency (from 3 LSB of error a gear adds 1/16 to its proportional gain of 0.05), cancels the fractional ripple, detects lock and switches between
integer and fractional modes without a glitch. Every analog block is a hand-written SPICE
subcircuit for ngspice; an event-driven C++17 model runs the same Verilated logic.

    make          # the main job: the whole transistor loop at the typical corner (loop bench)
    make test     # the tests and the sign-off run that CI makes (.ci/run calls it)
    make layout   # the delay line drawn in Magic, extracted and its fingers merged (make test runs it)
    make model    # the C++ model: build/hatch_model and build/libhatch.a
    make bench    # the model's speed: REF cycles a second on one core

## Block diagram

```
 REF pad -> [refbuf] --REF_CK---------------------------> logic clock (100 MHz)
                          |  start (+ dither dth, LSB/4 steps)
                          +-> [tdc: vdl_line slow, vdl_line fast, 52 saff, 52 retime] --q[51:0]--> [hatch_ctrl]
                          |  stop                                                             | | | | |
        +--------FB-------+                                           cb[4:0], fc[7:0] <------+ | | | |
 [counters] <- [prescaler45] <- [dco_buf] <- [dco + coil_pi] <---------------------------------+ | | |
   ^ div_sel (sampled mid-count), restart  |     ^ vbp                                            | | |
   +---------------------------------------|-----|------------ div_sel, restart, fbcnt <----------+ | |
                                           +-> [clkdiv2] -> [clkbuf] -> clk_adc_p/n (1.6 GHz)       | |
                         [bias (res_high_po, filtered vbp)] -> vbp     ds[8:0], df[8:0], dth[1:0] <--+ |
                                                                       cal_zero, bias_en <-------------+
```

| folder | what it holds |
|---|---|
| `analog/` | one block a file, a hand-written SPICE subcircuit starting at its `.subckt` line |
| `rtl/` | the logic, one module a file; its ports and registers in `doc/registers.rst` |
| `model/` | the C++17 model around the Verilated logic (`model/README.md`) |
| `benches/` | `benches/pll.py BENCH` runs every bench; one module a bench in `benches/hatch/` |
| `signoff/` | `hatch.toml` (the whole PLL) and `vdl_line.toml` (the delay line alone), each with its locked limits; `pending` |
| `tests/` | unit tests of every measurement, the logic's test benches, the fault patches |
| `layout/` | `vdl_line.tcl`, the delay line drawn in Magic from the kit's generators, and `extract.toml`, the configuration that `signoff extract` reads: `make layout` draws it into `build/`, extracts it (C only) and merges each transistor's fingers (`tools/merge_fingers.py`) into the netlist that both configurations simulate; plot `doc/vdl_line_layout.png`. DRC clean in both decks, LVS matched, 18,692 um2 (design run at e7b4ba6) |
| `crossings/` | the project's configurations at four more corners, and eight more for the pll bench's rows cal_lsb and cal_range (the delay calibration's result); `make crossings` (outside CI) runs each block's shortest bench there and writes `doc/crossings.rst` |
| `doc/` | `design_review.rst` (the review table), `failures.md` (design failures, cause and fix), `registers.rst`, `crossings.rst` (the corner crossings' table) |

## Results

Each row of the specification's table, its limit, the figure, where it comes from and the run
that made it. Every figure below was read again by the CI run of `.ci/run` on a clean clone of
commit ed436c8 (`signoff run signoff/hatch.toml` and `signoff run signoff/vdl_line.toml`, 8
cores, 64.1 minutes; SIGNOFF OPEN for hatch with every failure pending, SIGNOFF PASS for
vdl_line); each row names the design runs that first made it, which that CI run matched; the
rows of the pll, loop, loop_b and divsel benches give the CI run at c7323c6 (the dividers'
restart of DR-38, failures 116 and 117), which made them. The CI run at a2bb6ac (65.6
minutes, 365.3 core-minutes on 8 cores; SIGNOFF OPEN for hatch with every failure pending,
SIGNOFF PASS for vdl_line), after the sequencer's change of failures 119 and 120, read those
rows' figures as given here, and the logic bench's as the design run rtl at 9a80610. The
CI run at e842a54 made the rows on the schematic line that this one replaced, still quoted where a
row compares. The delay line is drawn (`layout/`) and both configurations simulate its extracted
netlist: the rows of the TDC, the pll and the loop name it as the extracted line, the other blocks
being schematics; "model" means the C++ model fitted to that bench run's transistor measurements
at the same corner. Rows not met, and parts not built, stand in `signoff/pending` with their
reasons.

| row | limit | figure | corners | source | state |
|---|---|---|---|---|---|
| dco_low | <= 3.10 GHz | 2.901 / 2.780 / 2.998 GHz | tt / ss / ff | schematic (dco bench, design runs at af51915) | met |
| dco_high | >= 3.20 GHz | 3.362 / 3.267 / 3.430 GHz | tt / ss / ff | schematic (dco bench, design runs at af51915) | met |
| dco_overlap | >= 20 % | 44.0 / 36.2 / 52.8 % | tt / ss / ff | schematic (dco bench, design runs at af51915) | met |
| tdc_lsb | 13.5 to 16.5 ps | 14.91 / 14.74 / 14.74 ps | tt / ss / ff | extracted line (the drawn vdl_line in both lines of the TDC; every other block its schematic) (tdc bench, design runs at e7b4ba6) | met on the extracted line at tt / ss / ff; missed at tt and ss, 1.71 V, -40 C, where the fast line can't reach 60 ps (61.67 and 67.51 ps at its fastest code): the delay calibration fails and the TDC stays at its seeds (pending crossing-tdc-cold); at the codes where the logic's delay calibration ends after the model's cold start from the seeds (the crossings' rows cal_lsb and cal_range, pll bench at 1f29c8b, `doc/crossings.rst`): cal_lsb 13.94 to 15.63 ps and cal_range 446.1 to 500.1 ps met at eight of the twelve supply and temperature crossings (14.68 and 469.8 ps at ff, 1.89 V, 125 C); cal_lsb missed at ff, 1.71 V, 125 C and ff, 1.89 V, -40 C, 13.41 and 13.31 ps (pending crossing-cal-lsb-ff); at tt and ss, 1.71 V, -40 C the calibration fails as above |
| tdc_range | >= 360 ps | 477.2 / 471.7 / 471.8 ps | tt / ss / ff | extracted line (the drawn vdl_line in both lines of the TDC; every other block its schematic) (tdc bench, design runs at e7b4ba6) | met on the extracted line at tt / ss / ff; missed at tt and ss, 1.71 V, -40 C, where the fast line can't reach 60 ps (61.67 and 67.51 ps at its fastest code): the delay calibration fails and the TDC stays at its seeds (pending crossing-tdc-cold); at the codes where the logic's delay calibration ends after the model's cold start from the seeds (the crossings' rows cal_lsb and cal_range, pll bench at 1f29c8b, `doc/crossings.rst`): as tdc_lsb |
| tdc_inl | <= 1.5 LSB | none | tt ss ff, 20 samples | - | pending: the INL stage tried on a branch (0.64 to 0.99 LSB over 9 samples at tt and ff) is not held to the TDC's decisions (0.43 LSB at tt) and costs 3 to 8 minutes a sample (failure 110) |
| spe | <= 15 ps | 1.99 / 1.63 / 2.36 ps | tt / ss / ff | model fitted to the pll bench's transistor measurements on the extracted line (the TDC's thresholds, the zero-input offset zero_x_ps, the lines' tables), its cold start from the drawn line's tt seeds with the logic's calibration and trim, plus the real-edge offset that the trim can't remove (-1.47 / -0.97 / -1.50 ps) (CI run at c7323c6) | met, without comparator mismatch (tdc_inl's stage); the transistor loop's own static phase error is row spe_loop |
| duty | 48 to 52 % | 48.64 to 51.07 % (worst 48.64 at tt, 51.07 at ss) | tt ss ff, 30 samples each | schematic (clkout bench, design runs at af51915) | met |
| jitter | <= 1.5 ps | 1.038 ps (estimate; 1.244 at ss, 1.524 at ff, not judged) | tt | model fitted to the pll bench's transistor measurements on the extracted line with every source: the comparators' noise, the dividers' edge jitter on the path read from the netlist through FB's three-inverter stage, the clock output's, and the dither's four measured delays (CI run at c7323c6) | met as an estimate: the comparators' noise is .noise of the integration phase (the latch's balance point is an upper bound), the reference buffer's share is an upper estimate, and the model barely follows the bias noise (failure 58) |
| spur | <= -40 dBc | -57.31 dBc (-59.17 at tt, -53.07 at ff, not judged) | ss | model fitted to the pll bench's transistor measurements on the extracted line, the TDC's 52 thresholds composed at x = 0 from ideal edges, which the whole TDC's decisions with real edges follow (row tdc_transfer) (CI run at c7323c6) | met, without comparator mismatch; KN, BSTEP and CG written as calibration would set them (the logic does not measure BSTEP yet, the design review DR-32) |
| power | <= 90 mW | 19.65 mW | tt | extracted line, loop run A (CI run at c7323c6) | met (the logic's power waits for the flow) |
| spur_stretch | <= -45 dBc | -57.31 dBc | ss | as spur | met (stretch) |
| coldstart | <= 30 us | 27.84 / 28.30 / 27.84 us | tt / ss / ff | model fitted to the pll bench's transistor measurements on the extracted line, from reset with the drawn line's tt seeds (DS, DF = 333, 245), at N = 32 (CI run at c7323c6) | met; at ff since dco_buf's repair (failure 113), which moved the dividers' delay and the restart's (failure 98 stands for the search's 250 to 550 ps window); below 31.5 the own row coldstart_low; not run with the logic's own clock-to-restart delay; 34.06 / 35.64 / 34.60 / 36.03 us at tt and ss, 1.89 V, 125 C, ff, 1.71 V, -40 C and ff, 1.89 V, 125 C, where the delay calibration runs a second search pass (pending crossing-coldstart-pass); the cold start does not reach ready at tt and ss, 1.71 V, -40 C, where the delay calibration fails and keeps the seeds (pending crossing-tdc-cold) |
| loop_lock | <= 30 ps | 9.01 ps | tt | extracted line, loop run A from the trimmed lock point, three cycles of latency (CI run at c7323c6) | met |
| loop_lock_corners | <= 30 ps | 9.01 / 10.92 / 1.59 ps | tt / ss / ff | extracted line, loop run A (CI run at c7323c6) | met |
| loop_count | 0 | 0 / 0 / 0 | tt / ss / ff | extracted line, loop run A (DCO's own edges; CI run at c7323c6) | met |
| loop_correction | >= 5 % | 7.47 / 12.06 / 9.66 % | tt / ss / ff | extracted line, loop run A from the trimmed lock point (CI run at c7323c6) | met with the filter's gear (failure 104) |
| model_phase_step | <= 20 % | 16.27 / 0.65 / 0.83 % | tt / ss / ff | model fitted to the run's own cycles before the step and to the loop's own TDC outside the run (the trim deck's real conversions give the dither's four delays and, with the run's conversions before the step, the thresholds' offset and the comparators' memory; two tune decks the fine bank's slope about the lock code), against the extracted line's loop run A (CI run at c7323c6) | met (failure 114); it moves with a fraction of a picosecond in FB's path (failure 117, pending model-rows-loads) |
| model_freq_step | <= 20 % | 15.73 / 3.93 / 15.47 % | tt / ss / ff | as model_phase_step, against the extracted line's loop_b run B (CI run at c7323c6) | met (failure 114) |
| settle, settle_corners | <= 5 us | none | tt; tt ss ff | - | pending: settle bench not built |
| mode_switch | <= 60 ps | 14.96 / 16.82 / 17.77 ps | tt / ss / ff | model fitted to the pll bench's transistor measurements on the extracted line (CI run at c7323c6) | met on these terms only: BSTEP written as calibration would set it (the logic does not measure it yet) and no switch that crosses a band (the design review DR-32; pending) |
| div_margin | >= 0 % | 35.63 / 11.25 / 68.75 % | tt / ss / ff | schematic: dco_buf, prescaler and counters driven by a sine of the tank's swing, since the DCO can't reach above its top (pll bench, CI run at c7323c6) | met |
| rtl_failures, rtl_tests, rtl_reset | 0; >= 10; 0 | 1 failure of 64 cases; 0 unknown outputs | RTL | logic bench (design run rtl at 9a80610) | rtl_tests and rtl_reset met; rtl_failures pending: one listed miss (6047 library cells against the plan's 4000) |
| flow_setup, flow_hold, flow_drc, logic_power | >= 0 ns, >= 0 ns, 0, <= 10 mW | none | - | - | pending: the logic's flow not built |
| goal total_power_mw | <= 90 mW | none | tt | - | pending: needs the logic's power |
| line_reach (vdl_line) | <= 67.5 ps | 51.96 / 62.75 / 41.96 ps | tt / ss / ff | the drawn line extracted (Magic, C only, fingers merged), loaded as the slow line (line bench, design runs at e7b4ba6) | met on the extracted line (the first drawn cell read 74.36 ps at ss, failures 106 to 109) |
| divsel_race (own row, DR-6) | 0 miscounts | 0 / 0 / 0 over 20 FB cycles | tt / ss / ff | schematic (divsel bench, CI run at c7323c6) | met (at ff the CI run at 083ce99 read 19, a fault of the count since mended, failure 91) |
| coldstart_low (own row, DR-38) | 0 runs missed | 0 / 0 / 0 of 8 | tt / ss / ff | model fitted to the pll bench's transistor measurements: cold starts from the documented seeds to N = 31 and 31 + 20/64 at restart_delay_ps and three steps of a DCO period / 8 later, judged on ready and band search's band (CI run at c7323c6; 7 / 6 / 1 missed with the restart's first count of 30 periods at either N, b7fe9a9) | met |
| tdc_transfer (own row, DR-29, DR-40) | <= 0.25 LSB | 0 / 0 / 0 LSB | tt / ss / ff | extracted line (the drawn vdl_line in both lines of the TDC; every other block its schematic): the whole TDC's decisions with REF_CK's and FB's real edges, ten conversions a corner, the largest misplacement against the x = 0 thresholds after the common shift that minimises it; every decision agrees within a window of 0.10 / 0.10 / 0.06 LSB (transfer bench, design runs at e7b4ba6) | met on the extracted line |
| spe_loop (own row, DR-45) | <= 15 ps | 8.35 / 10.44 / 1.00 ps | tt / ss / ff | extracted line, loop run A: the mean t_FB - t_REF over cycles 1 to 5 from the lock point that the trim on the loop's own TDC gives (OFFS -18 / -18 / -6 at af51915; CI run at c7323c6) | met; 1.16 / 6.34 / 2.85 ps on the schematic line: the trim's cal_zero conversions and the real ones now read 0.5 LSB apart at tt |
| dco_fine_dnl (own row) | <= 0.5 steps | 0.052 / 0.026 / 0.053 steps, monotonic | tt / ss / ff | schematic: the fine code's step at its eight major carries in the band nearest 3.2 GHz against the fitted band's local mean step (dco bench, design runs at af51915) | met; the fitted band with its bow is within that of every carry, so the model keeps it rather than bit weights |

Other figures: DCO 8.97 / 8.05 / 9.99 mW, KDCO at 3.2 GHz 112.0 / 110.7 / 116.0 kHz, pushing
1.16 / 0.53 / 1.72 MHz/mV, vbp noise at 1 MHz 0.48 / 0.45 / 0.52 nV/rtHz (dco bench, design runs
at af51915); DCO phase noise -119.1 dBc/Hz at 1 MHz from 3.2 GHz at tt (pll bench at af51915, from
the ISF and .noise); TDC 2.33 / 2.76 / 3.21 mW on the extracted line, over the plan's 2 mW at tt
(pending `tdc-power`), the comparators' common offset 14 / 18 / 14 ps (removed by the trim) (tdc
bench, design runs at af51915); dividers count right up to 4.73 / 3.80 / 6.05 GHz in the divsel bench and
4.56 / 3.64 / 5.79 GHz behind dco_buf in the pll bench (CI run at c7323c6), and at 3.10 and
3.20 GHz behind the transistor tank at tt, ss, ff and the four corner crossings (row div_count_buf,
`doc/crossings.rst`: 0 miscounts at the four crossings with the dividers as they are, make
crossings at 1f29c8b); after a restart the first FB comes 29 + div_sel
DCO periods after the edge that sees the release and lands, over four release phases each, -130 /
-21 / -205 ps (N = 31 at 3.1 GHz) and -64 / +44 / -139 ps (N = 32 at 3.2 GHz) from the REF edge a
period after the release at tt / ss / ff, beyond half a DCO period at ff for N = 31 (-0.64 of it;
all eight copies at 3.2 GHz read -0.51 there in the CI run at 586678d), 0 miscounts; prescaler and counters 0.61 /
0.57 / 0.66 mW (divsel, CI run at c7323c6).

## Jobs of CI

`.ci/run` runs `make test`: the unit tests (the model's C++ tests and every Python test of the
benches' measurements), Verilator's lint of the logic, the logic's setup timing at the slow corner (`make logic-timing`, which fails on a negative q slack), then `signoff run` of each configuration.
Times are wall minutes of one run on one core, in the CI run at ed436c8 (eight jobs side by side on
8 cores; whole minutes from the run folders' times where the bench prints none); `make layout` (Magic,
signoff extract and the fingers' merge) takes under a minute before sign-off.

| job | corners | samples | minutes a run (tt / ss / ff) |
|---|---|---|---|
| unit tests, lint, `make logic-timing` (before sign-off) | - | - | about 2 in all (logic timing 0.1) |
| dco | tt ss ff | 1 | 3 / 3 / 3 |
| tdc | tt ss ff | 1, and 20 mismatch samples each (stopped at once: no INL stage in main) | 3.4 / 1.6 / 1.7 |
| clkout | tt ss ff | 30 each | 0.4 to 0.7 |
| divsel | tt ss ff | 1 | 12 / 12 / 14 |
| pll | tt ss ff | 1 | 14 / 14 / 17 |
| loop (run A) | tt ss ff | 1 | 28 / 24 / 39 with its preparation (25 / 22 / 34 in the CI run at dce222c) |
| loop_b (run B) | tt ss ff | 1 | 28 / 25 / 42 with its preparation (26 / 23 / 33 in the CI run at dce222c) |
| rtl (no corner) | - | - | 0.5 |
| fault loss_ignores_saturation | - | - | 1.4 |
| fault coarse_bit4_oversized (dco bench) | tt ss ff | 1 | as dco |
| fault fine_bit3_extra_unit (dco bench) | tt ss ff | 1 | as dco |
| fault dac_bit8_row_unjoined (configuration vdl_line: the layout redrawn, LVS) | - | - | 0.2 |
| line (configuration vdl_line), with the drawn line's drc, lvs and pex (16, 14, 13 s) and its layout fault (13 s) | tt ss ff | 1 | under 0.5 |
| transfer | tt ss ff | 1 | 9.3 / 8.4 / 10.1 (a warm-up and ten whole-TDC decisions with real edges, then four cal_zero and four real conversions) |

In the CI run at 0ae9943, sign-off's spec check took 75 minutes (4523 s, eight jobs side by side);
the longest job was loop at ff (49 minutes), and loop_b at ff started 29 minutes in, when the pll
bench at tt ended: sign-off starts the runs in the order of the rows that need them, the locked
rows first, so the dco, tdc, pll and clkout runs go before the loop benches whatever the bench
list's order (pending `ci-order`). The faults check then reran the dco bench at three corners
for the coarse-bank fault and the logic bench's case for the logic fault, both caught (264 s).
`.ci/run` took 81.5 minutes on 8 cores and 496.2 core-minutes, within the plan's 100 and 700;
by the plan's CI table the loop benches are within their line (234.7 core-minutes against 240),
while the tdc bench with the transfer check (18.7 and 25.2, 43.9 against 30), pll (84.0 against
45) and divsel (61.1 against 30) were over theirs; in the CI run at e842a54 tdc with the transfer
check (38.8 against 30), pll (46.3 against 45) and divsel still are (pending `tdc-ci-line`,
`pll-bench-time`, `divsel-bench-time`);
the 11-device retiming flop (failure 93) cut the loop benches by about a quarter against the CI
run at 083ce99 (105.1 minutes, 642.0 core-minutes). The zero-input fault
(tests/faults/zero_path_min_inverter.patch) is out of the configuration: its three pll runs
would follow the spec check (pending).
The CI run at e842a54 (the filter's gear, the loop's trim, the fine bank's row and its
fault) took 66.0 minutes on 8 cores and 373.0 core-minutes. The newest, at d9ec247 (the drawn
line in both configurations), took 68.2 minutes on 8 cores and 381.4 core-minutes: the spec
check 58 minutes (3503 s), the faults check 477 s (three faults, all caught), the vdl_line
configuration about a minute (SIGNOFF PASS); the longest jobs were loop_b and loop at ff (42
and 39 minutes). By the plan's CI table the loop benches take about 189 core-minutes against
240, while the tdc bench with the transfer check (39.6 against 30), pll (about 47 against 45)
and divsel (about 38 against 30) are over theirs (pending `tdc-ci-line`, `pll-bench-time`,
`divsel-bench-time`). The CI run at ed436c8 (dco_buf's repair, failure 113) took 64.1 minutes on 8
cores and 354.5 core-minutes: the spec check 55 minutes (3322 s), the faults check 428 s (three
faults, all caught), vdl_line SIGNOFF PASS; the longest jobs were loop_b and loop at ff (42 and
39 minutes, over the plan's 35 a run). By the plan's CI table the loop benches take 184.3
core-minutes against 240 and pll 44.7 against 45 (16.9 minutes at ff against 15 a run), while the
tdc bench with the transfer check (34.5 against 30) and divsel (37.3 against 30) are over theirs
(pending `loop-run-time`, `pll-bench-time`, `tdc-ci-line`, `divsel-bench-time`). The CI run at 1737b53
(the divbuf bench driven by the tank, outside CI; the same rows' figures) took 60.6 minutes on 8
cores and 335.4 core-minutes, hatch SIGNOFF OPEN with every failure pending, vdl_line SIGNOFF PASS.
The CI run at dce222c (the loop benches' model fit of failure 114) took 56.3 minutes on 8 cores and
327.5 core-minutes, hatch SIGNOFF OPEN with every failure pending, vdl_line SIGNOFF PASS; it read
model_phase_step and model_freq_step as the design runs at f601f1f did, and loop and loop_b took
25 / 22 / 34 and 26 / 23 / 33 minutes at tt / ss / ff from their run folders' times. The CI run
at 2fec689 (the same benches) took 57.4 minutes and 324.7 core-minutes, with the same signoff
results and model figures; loop_b at ff took 35.4 minutes there, over the plan's 35 a run
(pending `loop-run-time`). The CI run at c7323c6 (the dividers' restart of DR-38, the mode switch
across 31.5) took 50.8 minutes on 8 cores and 280.8 core-minutes, hatch SIGNOFF OPEN with every
failure pending, vdl_line SIGNOFF PASS; loop and loop_b took 21.0 / 18.6 / 29.8 and 22.2 / 19.4 /
31.2 minutes at tt / ss / ff, pll 11.9 / 11.6 / 14.1 and divsel 8.6 / 8.9 / 10.0 (run folders'
times).
On fewer cores the run takes about its core-minutes over the cores, and no less than the two
loop benches at ff after the jobs before them.

## Tools

The project needs these, all on the design machine: ngspice 45 (with XSPICE d_cosim),
Verilator 5, Icarus Verilog, Yosys with read_slang, g++ (C++17), Python 3 (standard library
only), the SKY130 kit under `$PDK_ROOT`, and **signoff**, the sign-off command. signoff judges
every row of the locked specification limits (`signoff/hatch.limits.toml`,
`signoff/vdl_line.limits.toml`) with the project's benches; its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every item that failed stands in
`signoff/pending` with its reason. `make tools` checks every tool and stops with the name of
one that is missing.

## Use

    make                  # the whole transistor loop at tt (bench loop, ~48 minutes on one core)
    make test             # unit tests, lint, sign-off of both configurations (CI)
    make unit             # the unit tests alone (about a minute)
    make model bench      # the model and its speed
    make rtl-case CASE=x  # one case of the logic bench, by name
    make logic-timing     # the logic's setup timing at the slow Liberty corner (fails on negative slack:
                          # q to e_c 11.60 ns after the REF fall, slack -6.87 ns at fcd289d; pending)

While designing, one bench at one corner: `signoff sim signoff/hatch.toml BENCH --corner tt`
(benches dco, tdc, transfer, clkout, divsel, rtl, loop, loop_b, pll; `line` in `signoff/vdl_line.toml`).

## The model

`model/` holds the event-driven C++17 model around the Verilated `hatch_ctrl` (library
`build/libhatch.a`, header `model/include/hatch/pll.hpp`, driver `build/hatch_model`; its
equations and interface are in `model/README.md`). It runs the same logic with the same
register writes and LFSR states as the transistor loop, evaluated on REF and FB edges. The
benches fit it from their own transistor measurements at their corner (nothing is stored
between benches). Speed: `make bench` printed 0.72, 0.70 and 0.48 M REF cycles a second on
one core in three runs at ef0cd47 (3 M cycles in 4.3 to 6.4 s a whole process, simulations
starting on the other cores), under the plan's 1 M (pending `model-speed`); an
earlier line here gave 1.11 to 1.40 M, which the design review could not reproduce (0.51 M).

## The loop benches

`loop` (run A) and `loop_b` (run B) close the whole PLL in ngspice: every analog block on
transistors (refbuf, bias, coil_pi, dco, dco_buf, prescaler45, counters, the TDC with both
vdl_lines, 52 saffs and 52 retime flops, clkdiv2, clkbuf with 150 fF ADC loads) and
`hatch_ctrl` in XSPICE d_cosim (Verilator, through the wrapper `benches/cosim/hatch_cosim.v`),
the logic's restart driving the prescaler and counters. Integer mode, N = 32, started in lock:
tune decks of the DCO and dividers alone find the band (secant steps) and fine code for
3.2 GHz, the tdc bench's search finds the delay-line codes, and the bench preloads them
through register writes. The tune decks hold the dividers in restart through their operating point
(TSPC flops have no static state on a standing clock), and the tune stops on a failed
operating point, a deck whose DCO drifts over 200 ppm between its halves, or a band step or
KDCO outside half to twice what it should match. Every deck that runs the DCO takes the loop deck's own maximum step,
1/(3.2 GHz)/50, and the same options. The tank, the bias and the coarse bank's off plates
start from initial conditions, the reference buffer from its periodic steady state. Pass 1
(the deck with the TDC's input loads in its place, loop held) measures the DCO's own frequency
as the loop deck starts it, re-tunes the fine code, and finds the feedback edges; the
reference's phase is set so that its edges meet them. The run: the loop runs from cycle 0, the
fourth REF edge after reset (two edges each for the reset's and loop_en's synchronisers), to
cycle 10; run A steps the reference's phase by 60 ps after cycle 5, run B its frequency by
1000 ppm after cycle 2. Each cycle the bench prints t_FB - t_REF at the TDC's inputs, the
logic's error and fine code beside the code the RTL intends, and the DCO's frequency. The
model runs the same stimulus on a fit written from the bench's own measurements (the DCO's
frequency, the divider's delay and the whole TDC's thresholds with their common offset, all
from the run's own cycles before the step), and the
bench prints the model's error by the metric of the review (change since the first cycle
after the step, mean of cycles 8 to 10, model minus transistors over the transistors' change).

`HATCH_LOOP_BEHAVIOURAL=dco,div,tdc` swaps those blocks for behavioural models for
development; the signoff benches set no such variable.
