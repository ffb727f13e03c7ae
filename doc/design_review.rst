Design review table
===================

Every finding of the design reviews of hatch-vernier, in one table: the review of the plan
(DR-1 to DR-17), the second review of the plan (SR-1 to SR-6), the review of the first loop
(DR-18 to DR-24), the revised plan's review (DR-25 to DR-28), the review of the logic, model and
corners (DR-29 to DR-39), and the faults found while building. Each line gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and its latest result with the run that made it.

Runs named here: **CI run** is ``signoff run signoff/hatch.toml`` as ``.ci/run`` makes it on
commit |ci|; **design run** is ``signoff sim signoff/hatch.toml BENCH --corner C`` run while
designing on the commit named. Every figure is from the schematic (no block is drawn yet)
unless it says model. Parts not built and figures not met stand in ``signoff/pending``.

.. |ci| replace:: db9278c (make test 4 minutes, spec check 93 minutes on 8 cores, CI 99.6 minutes; the coarse-bank and logic faults caught)

Severity: **high** breaks a row or the loop; **medium** moves a row's figure or a budget by
a large share; **low** costs margin or clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 22 20 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - result
   * - DR-1
     - with n in [c, c+4] on 8-cell lines some codes have no comparator in some configurations; common range 240 ps
     - high
     - configuration c takes n in [c+3, c+7]; lines of 12 cells; 52 comparators
     - ``tests/test_tdc_map.py`` reads ``analog/tdc.spice`` (each saff's taps, every code -16..+15 in every configuration, equal tap loads, each check also against a netlist with one fault written in); logic bench case for the decoder
     - pass (``make unit`` in the CI run); logic bench case passes (CI run)
   * - DR-2
     - integer-mode limit cycle of the TDC quantisation, ~4.3 ps rms
     - high
     - 2-bit start-edge dither of LSB/4 from an LFSR, subtracted in ``tdc_decode``
     - logic bench cases "dither subtraction", "dth changes only on falling edges"; the loop benches run with the dither on; the pll bench's model takes the four start-edge delays measured on transistors (``benches/hatch/tdcnoise.py``, DR-34); an earlier line here said so while the model still took LSB/4
     - logic cases pass (CI run); the jitter row's model run treats the quantisation with the dither (model)
   * - DR-3
     - ``cfg_dsm`` of a constant gives 0,1,1,0
     - medium
     - LFSR dither on the modulator's input
     - logic bench case: all four configurations, no period below 64 over 4096 cycles
     - pass (CI run)
   * - DR-4
     - the canceller subtracted the whole residue: TDC clipped, calibration biased, switch steps of a Tdco
     - high
     - ``canceller`` subtracts (residue - 1/2) Tdco / LSB_cal, gain by sign-data LMS (sign-sign settled 0.44 % off); mode switch loads the accumulator at 32/64
     - logic bench cases ``canceller_lms_gain``, ``mode_switch_both_ways``; model ``switch_error_ps`` in the pll bench
     - gain 0.197 % from Tdco/LSB, switch peak 0.26 / 0.19 LSB (logic bench, CI run); ``canceller_lms_gain`` fails with Verilator seeds 1 and 3 (design run at 5546c22, not in CI)
   * - DR-5
     - "fine code += alpha e + rho sum(e)" oscillates
     - high
     - positional PI, alpha = 204/4096, rho = 41/65536; from 3 LSB of error a gear adds 1/16 G e (failure 104)
     - logic bench closed-loop cases; model tests (phase steps follow the linear loop with two cycles of latency within 2 % of the step, and tell apart twice the gain, one or three cycles and the wrong sign)
     - pass (CI run). The earlier line of this table said the first transistor loop agreed with a one-cycle linear model; DR-18 showed it did not (see there)
   * - DR-6
     - div_sel launched at REF races FB at the counters' reload
     - high
     - counters sample div_sel mid-count; carry-to-N latency fixed at one cycle
     - own row ``divsel_race`` (div_sel toggled 200 ps either side of FB, 20 FB cycles) at tt, ss, ff; model divider test in fractional mode
     - 0 miscounts at tt, ss, ff (CI run)
   * - DR-7
     - delay cells can't reach both targets over corners; 7 bits too coarse
     - high
     - 9-bit ds, df (2-bit range, 7 binary bits)
     - tdc bench code search on the full TDC at tt, ss, ff (steps near the targets printed)
     - both lines reach 75 and 60 ps at every corner, largest step near the targets 0.475 ps (ff) (design runs at 58d3d35); the plan's 55 ps reach at ss is not reached (63.0 ps, pending ``vdl-line-reach``)
   * - DR-8
     - band search by counts takes the wrong half; KDCO from counts +-40 %
     - high
     - ``band_search``: top bits from counts with margin, lower bits from TDC drift, +-1 check by drift rates; KDCO from two locked points
     - logic bench cases ``band_search_both_ends``, ``kdco_from_two_locked_points`` (N = 32 and 31)
     - pass: band search 2.83 us; KN 12.09 against the plant's 12.02 (logic bench, CI run)
   * - DR-9
     - calibrating at k = 1 rails the fine code; sign-LMS from reset too slow
     - medium
     - calibrate at the odd k nearest the target in the band found; a search stepping each line's DAC current by 1/4, 1/8 .. of itself by its own sign (failure 62), then block steps on a window's own dither (failure 63), all on j = 96 r + f in the lines' own direction (failure 61); each line's own error from both sums and steps scaled by its own gain, e I^2 / 2^19 codes, block gains 1, 1, 1/2 (failure 74)
     - logic bench cases ``cal_delays_converge`` (N = 32 at the tdc bench's ss scales, N = 31 at its ff scales), ``cal_delays_converge_sweep`` (12 spreads); the model's cold start on the pll bench's measured line tables at every corner
     - pass: N = 32 and 31 and the sweep (0 of 12 outside, worst eps -1.12 ps, LSB -0.22 ps; 3 of 12 in the CI run at 45276bf) (CI run); the model's cold start converges at tt, ss, ff (CI run)
   * - DR-10
     - offset trim before delay calibration mixes two code-0 comparators
     - medium
     - ``seq``: calibration, then trim, then lock again; the trim under the loop's own configurations (failure 76)
     - logic bench cases ``cal_offset_trim_static_phase`` (N = 32, 31); row spe: the model's cold start with the zero-input offset measured on transistors (pll bench)
     - pass at N = 32 and 31 (N = 31: -1.08 ps against 2 ps; -2.15 ps in the CI run at 45276bf) (logic bench at 9251bad, the same logic as the CI run); spe 1.35 / 5.44 / 2.05 ps at tt / ss / ff (model, CI run)
   * - DR-11
     - loss of lock on the raw code trips on ripple and planned switches; any loss a cold restart
     - high
     - ``lock_det`` on the cancelled error, blanked after planned switches; a band-edge fine code steps cb with fc preset
     - logic bench cases ``lock_detect_lock_loss_relock``, ``band_fail_at_end_of_cb``
     - pass: loss 11 cycles after a 40-LSB step, relock 229 cycles later (CI run)
   * - DR-12
     - the model evaluated the logic on REF edges only
     - medium
     - the model evaluates ``hatch_ctrl`` on REF rise and fall, every FB edge and bus change
     - model test: the logic is evaluated on 100 FB edges over 100 REF cycles
     - pass (``make unit``, CI run)
   * - DR-13
     - TSPC divide-by-two skew breaks the 2 % duty budget
     - high
     - two identical toggle flops in opposite states; edge-averaging ``clkbuf``
     - row duty, 30 mismatch samples at tt, ss, ff; clkout bench checks both equal start states come out complementary
     - met: 48.61 to 51.31 % over 90 samples (tt 48.61 to 49.43, ss 50.34 to 51.31, ff 48.81 to 49.34) (CI run); both equal start states come out complementary
   * - DR-14
     - spur node unstated; INL tone near -35 dBc at the DCO
     - medium
     - spur judged at clk_adc in the model with the transistor TDC's curves
     - pll bench ``spur_dbc`` (model fitted to the tdc's 52 thresholds measured at the trimmed codes)
     - -61.02 / -60.28 / -60.29 dBc at tt / ss / ff (CI run), without comparator mismatch (the INL stage is not built: pending). The model with the plan's figures and 2.5 ps sigma comparator offsets reads -49.2 dBc (model test case)
   * - DR-15
     - transient TDC sweeps and settle runs too slow for CI
     - high
     - separable TDC characterisation; benches' step counts and minutes printed
     - every bench prints its minutes; README's table of jobs
     - CI run: spec check 85 minutes on 8 cores; longest jobs the loop benches at ff (64 and 65 minutes); README lists every job. The separable INL stage, tried on branch tdc-inl (20db6f8, not applied, failure 110): 3 to 8 minutes a mismatch sample on one core against 2, and its composed thresholds 0.43 LSB from the TDC's decisions in its one full sweep at tt (pending ``hatch:spec:tdc_inl``)
   * - DR-16
     - band-search windows push cold start past 30 us
     - medium
     - 32-cycle windows, TDC drift below, calibration seeded; the first FB after a restart one REF period after the release (failure 59)
     - logic bench ``cold_start_to_ready_us`` (N = 32, 31); row coldstart: the model's cold start from reset with the tt seeds, fitted to the pll bench's measurements
     - 28.03 / 28.04 us in the logic bench's plant; coldstart 27.83 / 27.79 / 27.79 us at tt / ss / ff (model, CI run)
   * - DR-17
     - jitter lines low; fine step above 130 kHz adds 0.38 ps
     - medium
     - fine bank on taps behind series MIMs: fine step under 130 kHz
     - dco bench ``kdco_khz``, ``fine_step_khz``; pll bench's jitter by source
     - KDCO at 3.2 GHz 112.0 / 110.8 / 116.2 kHz at tt / ss / ff (design runs at 1b4896c); jitter 1.262 ps at tt from the model fitted to the pll bench's transistor measurements (an estimate without TDC comparator noise and divider jitter, pending); the linear-loop estimate of the same run 0.983 ps: TDC quantisation 0.818, fine bank 0.344, reference 0.382, bias 0.131, DCO 0.122 ps (CI run)
   * - SR-1
     - nothing forces the two divide-by-two flops into opposite states
     - high
     - flop B takes its data from flop A's first stage
     - clkout bench starts from both equal states and fails unless the outputs come out complementary
     - complementary at tt, ss, ff (CI run)
   * - SR-2
     - band search reads a saturated TDC most of the time
     - high
     - REF-timed ``restart`` of prescaler and counters; each bit from the unsaturated drift or the exit end
     - logic bench ``sr2_band_search_any_fb_start``; divsel bench restart stage on transistors
     - 24 of 24 band searches right with FB anywhere in one DCO period (CI run); restart spread 272.8 / 273.5 / 273.9 ps against a 312.5 ps period, 0 miscounts (design runs at 949a235)
   * - SR-3
     - leaving fractional mode discards up to half a DCO period
     - high
     - the ratio moves 1/64 a step, each at residue 32/64
     - logic bench ``sr3_leave_at_each_residue`` (64 residues)
     - worst 0.30 LSB, longest wait 63 cycles (CI run)
   * - SR-4
     - large mode changes run trial bands on the live ADC clock
     - high
     - 1/64 ramp with band steps made first when fc lacks room; band search only before ready
     - logic bench ``sr4_widest_changes_in_range``, ``sr4_no_band_search_after_ready``; model switch run
     - DCO within 3.1014 to 3.2002 GHz both ways (CI run)
   * - SR-5
     - loss of lock missed when the TDC saturates in fractional mode
     - high
     - a raw end code counts as beyond the loss limit
     - logic bench ``sr5_saturated_codes_both_signs`` at k = 16; fault ``loss_ignores_saturation``
     - loss 10 cycles after saturating at each end (CI run); the fault is caught (CI run)
   * - SR-6, DR-28
     - model-match rows pass with a wrong loop gain, and can't fail when counted from cycle 5
     - high
     - change since the first cycle after the step (6 for run A, 3 for run B), mean of cycles 8 to 10, model minus transistors over the transistors' change, printed as its size; the model fitted from the run's own cycles before the step (F-8)
     - ``benches/hatch/compare.py`` and its tests (a dead model reads 100, a factor of 2 reads 100, the wrong sign 200); rows model_phase_step, model_freq_step
     - model_phase_step 8.50 / 17.13 / 2.63 % at tt / ss / ff, met; model_freq_step 2.51 / 6.22 / 1.92 %, met (CI run at 083ce99; 28.22 % at ss at 44f1e50, before the TDC's mend, failures 84 and 90)
   * - DR-18
     - after run A's 60 ps step the transistor loop removed ~60 % of what the logic intends; a cycle of latency unaccounted for
     - high
     - the logic registers the decoded error: two cycles of latency (1.11 MHz, 68.6 deg, 1.44 dB with the registered gains). The missing correction was found at its cause: the loop benches print each cycle's fine code beside the code the RTL intends (equal in 10 of 10 cycles), and the DCO drifted +100 to +150 ppm a cycle because the coarse bank's off plates started at 0 V under uic and charged with a 12 ns time constant; the loop deck now starts them at vdd and pass 1 re-tunes the fine code from the loop deck's own frequency
     - loop bench run A, rows loop_correction, model_phase_step
     - fine code equal to the RTL's intent in every cycle of every run at tt, ss, ff (the measure corrected, F-14); correction 10.24 / 7.42 / 10.54 % at tt / ss / ff, over the row's 5 % (CI run). Before the coarse-bank start: 2.54 % at tt (design run at db1d34d)
   * - DR-19, DR-27
     - bias diode noise through 1.1 MHz/mV of pushing: -107 dBc/Hz at 1 MHz
     - high
     - vbp through 1.05 Mohm of res_high_po and 44 pF of MIM (corner ~3.5 kHz), a x8 replica drives vbp for ~0.5 us after enable
     - dco bench ``vbp_noise_nv_rthz`` and its split, ``pushing_mhz_per_mv``; pll bench's bias jitter line
     - resistor 0.43 / 0.41 / 0.46 and bias 0.21 / 0.18 / 0.24 nV/rtHz at tt / ss / ff, each under 0.55 (design runs at 1b4896c); bias line of the jitter estimate 0.131 / 0.055 / 0.220 ps at tt / ss / ff, pushing 1.159 / 0.530 / 1.717 MHz/mV (CI run)
   * - DR-20
     - the slow line's fastest code only a few ps under 75 ps at ss; an extracted line runs slower
     - high
     - line devices three times wider, reset devices 2 um; drawn and extracted, the cell 1.5 times wider again (starving pair 72 / 180 um, pull-down 14.4 um, output PMOS 36 um, reset devices 3 um), the lines' currents over the corners kept as on the schematic (failures 106 to 109)
     - row line_reach (configuration ``vdl_line``, bench ``line``, on the extracted line); the tdc, transfer, pll and loop benches on the extracted line (both configurations' layout key); the layout fault ``dac_bit8_row_unjoined`` (LVS)
     - met on the extracted line: 51.96 / 62.75 / 41.96 ps at tt / ss / ff (line bench, design runs at e7b4ba6), DRC 0 in both decks, LVS 92 devices matched, 18,692 um2; tdc_transfer 0 / 0 / 0 LSB, tdc_lsb 14.91 / 14.74 / 14.74 ps on it (design runs at e7b4ba6). The first drawn cell read 61.63 / 74.36 / 49.50 ps (failure 106); a halved bias diode met the row but lost the calibration (failure 107)
   * - DR-21
     - no junction areas in dividers, clock output, some of bias and dco; no wire estimates
     - medium
     - ad, as, pd, ps on every transistor; wire loads by the plan's rule on every net that leaves a block or crosses an array
     - every block bench at tt, ss, ff; ``tests/test_div_measures.py`` and ``tests/test_tdc_map.py`` check junction areas and tap wires in the netlists
     - moves recorded in ``doc/failures.md`` (failures 38 to 44); rows met before stay met at every corner, the loop benches at ss again after failure 73 (CI run)
   * - DR-22
     - loop_lock can't fail for an open loop or a loop of the wrong sign
     - high
     - rows loop_count (miscounts on the DCO's own edges) and loop_correction (negative for the wrong sign) at every corner
     - ``tests/test_loop_measure.py`` (miscounts, correction with known answers and both signs); loop bench
     - miscounts 0 and lock error 0.98 / 2.27 / 0.66 ps at tt / ss / ff, correction 10.24 / 7.42 / 10.54 % (CI run)
   * - DR-23
     - tune decks and loop deck simulate different oscillators (time step)
     - high
     - one maximum step, 1/(3.2 GHz)/50, and one set of options in every DCO deck; pass 1 re-tunes the fine code from the loop deck's own frequency
     - loop and loop_b benches at every corner; dco bench states its step
     - pass 1 found +437 ppm from the tune decks and re-tuned to +20 ppm at tt (design run at db1d34d); after pass 1 the loop deck runs +3 / +2 / -8 ppm from 3.2 GHz at tt / ss / ff (CI run)
   * - DR-24
     - the loop bench too slow for runs A and B in one bench
     - high
     - superseded by DR-26
     - see DR-26
     - see DR-26
   * - DR-25
     - restart held only the counters: first FB anywhere in a prescaler period; then the first FB came 1.0 to 1.3 ns after the REF edge, out of the TDC's range at the next one, so band search read every bit slow (failure 59)
     - high
     - restart holds the prescaler too, its release retimed by flops on ck; the counters load count 0 with mc low, so the first FB comes 29 + div_sel DCO periods after the edge that sees the release (DR-38); the model carries the restart (an equation of the circuits) and the pll bench fits restart_delay_ps
     - divsel bench restart stage (8 release phases, offset from the REF edge one period later); model ``test_restart``; the model's cold start at every corner
     - offset at N = 31 (3.1 GHz) / N = 32 (3.2 GHz): -0.40 / -0.21, -0.07 / +0.14, -0.64 / -0.45 of a DCO period at tt / ss / ff (four phases each; N = 31 beyond half a period at ff), 0 miscounts; the model's cold start ready at every corner (CI run at c7323c6)
   * - DR-26
     - run A costs 87 ms a point; A and B in one bench can't finish
     - high
     - two benches, ``loop`` and ``loop_b``, each with its own tuning and fit; tuning by secant steps; lead-in only what the logic's reset needs. The TDC's devices are ~90 % of a point's cost; ``.options bypass=1`` moved the DCO by 2 % and is not used
     - every loop run prints its steps, Newton iterations and minutes
     - run A at tt: 26,271 steps, 99,474 Newton iterations, 34.6 minutes; the bench 44 / 64 minutes at tt / ff, loop_b 45 at tt (CI run): over the 35-minute budget (pending)
   * - DR-30, DR-41
     - q retimed at the REF fall leaves decode and cancel 5.0 ns for a 5.96 ns path at tt (about 9 ns at ss); the retiming flop's clock to q on its driver at ss, 125 C is ~0.84 ns after the fall, not the 0.4 ns that ``make logic-timing`` assumed
     - high
     - three REF cycles of latency (failures 92, 96): the configuration's 32 comparators counted in four groups of eight in the half cycle after the REF fall and registered at the next rise with the dither, e_c a cycle later, fc the cycle after; the loop benches realigned; q's input delay 5.80 ns from ``tools/retime_clk_q.py`` (0.797 ns after the fall at ss, 125 C). Tried before and not applied: retiming latches closed from the slow line's end (failure 89), the first third-cycle branch ``pipe`` (failure 92). The register-to-register paths are left to the flow
     - ``make logic-timing`` in ``make test`` (fails on a negative q slack); ``make rtl-equiv``; loop benches
     - q paths met at ss: q to the counts +0.541 ns, the counts to e_c +0.347 ns; register to register 26.173 ns, slack -16.615 ns, printed only (``make logic-timing`` at 8404a85; pending ``logic-reg-to-reg``); ``make rtl-equiv`` identical over 179,716 cycles; q paths +0.154 / +0.351 ns with the filter's gear (at eb2fde9), +0.154 / +0.087 ns and register to register 27.811 ns at 263efcb; loop benches on three cycles from the trimmed lock point with the gear: lock_error 1.53 / 6.58 / 2.94 ps, correction 11.67 / 9.45 / 9.06 %, model_phase_step 16.30 / 1.60 / 28.33 % (a miss at ff, failure 105; pending), model_freq_step 3.93 / 17.33 / 19.43 % at tt / ss / ff (design runs loop and loop_b at eb2fde9)
   * - DR-31
     - the restart is released by a logic flop behind its clock tree; the cold start holds only for restart delays of 250 to 550 ps
     - high
     - a REF_CK flop beside the counters releases the restart; the logic changes restart on the REF fall
     - not built yet
     - open (pending ``restart-logic-delay``)
   * - DR-32
     - BSTEP is a reset value 29 codes short at tt and ~1,900 ppm short at ss: every band step kicks the loop 150 to 290 ps; the mode switch row never crosses a band
     - high
     - BSTEP measured by the logic; the mode switch row over switches that cross a band
     - not built yet
     - open (pending ``bstep-measured``)
   * - DR-33, DR-37
     - after a loss of lock ready stays high and nothing re-locks; lost clears only with run
     - high
     - ready = in RUN and locked; lost sticky until software clears it; a re-lock keeps run, cb and the integrator; repeated failures return to band search with a flag
     - not built yet
     - open (pending ``ready-after-loss``)
   * - DR-34
     - the jitter estimate leaves out comparator noise, the dither step's error and the dividers and clock output: about 1.48 ps against 1.5
     - high
     - every source measured on transistors at each corner in the pll bench (``benches/hatch/tdcnoise.py``): the comparators' noise by .noise of the saff's integration phase referred to time, the dither's four start-edge delays from the whole TDC's thresholds, the dividers' and clock output's edge jitter by .noise at each switching node's crossing; the model takes them all and the jitter figure prints its sources
     - ``tests/test_tdcnoise.py``; pll bench rows jitter, spur at every corner
     - jitter 1.234 / 1.220 / 1.035 ps at tt / ss / ff (an estimate; 1.298 ps at tt with the comparators' upper bound); comparators 0.230 / 0.240 / 0.207 ps, dividers 202 / 261 / 239 fs, clock output 146 / 189 / 169 fs; dither delays 3.44 / 7.12 / 11.74 ps at tt against 3.71 / 7.43 / 11.14, the spur at ff -54.86 dBc (CI run at 083ce99; pending ``tdc-dither-steps``, ``pll-ref-share``, ``tdc-noise-bound``)
   * - DR-35, DR-39
     - CI's lines not priced from measured costs; with every row built CI would reach ~740 core-minutes
     - medium
     - budgets by core-minutes from each deck's measured seconds a REF cycle, the longest jobs first; the transfer check within 10 minutes a corner; settle priced at its causes
     - ``.ci/run`` prints its core-minutes; the README's jobs table
     - open: 81.5 minutes and 496.2 core-minutes, within 100 and 700, with the 11-device retiming flop (failure 93; CI run at fb4951c; 105.1 and 642.0 at 083ce99); the loop benches 234.7 core-minutes for six, none over 60 minutes, but 49.4 and 48.0 minutes at ff against 35 a run; pll 27 to 30 minutes against 15 and divsel 19 to 21 against 10 (pending ``loop-bench-time``, ``pll-bench-time``, ``divsel-bench-time``, ``tdc-ci-line``, ``ci-order``); sign-off orders its runs by the rows, so the configuration can't start the loop benches first; the transfer check 8.2 / 7.9 / 9.1 minutes a corner and the tdc bench 9.3 / 4.5 / 4.9, within their 10
   * - DR-36
     - BSTEP can't come from one band step after the first lock (the next band is out of lock_det's range for most fine codes)
     - high
     - BSTEP from band search's drift reading of two adjacent bands or two locks inside the range; refused outside 0.5 to 2 times the reset value
     - not built yet
     - open (pending ``bstep-measured``)
   * - DR-38
     - the first FB after a restart comes 30 DCO periods after the release at either N: ~300 ps later against REF at N = 31
     - high
     - the restart's first count follows N (29 + div_sel periods): mc held low in the hold (failures 116, 117)
     - row ``coldstart_low``; divsel bench restart stage; model test
     - 0 / 0 / 0 of 8 runs missed (7 / 6 / 1 before) (CI run at c7323c6)
   * - F-1
     - an instance multiplier on a subcircuit of kit devices is ignored by ngspice
     - high
     - no multipliers; merged dummy devices
     - ``tests/test_tdc_map.py`` rejects any multiplier
     - pass (CI run)
   * - F-2
     - the kit's MOS capacitors with drain tied to source read almost no capacitance; its varactor starts wrong under uic
     - medium
     - MIM capacitors in the bias filter and its timer
     - dco bench vbp noise
     - met (design runs at 1b4896c)
   * - F-3
     - the uic start moves the filtered vbp ~0.5 mV for ~46 us (tail body nodes start at 0), ~200 ppm off a tuned DCO
     - medium
     - none in the bias; pass 1 re-tunes the fine code from the loop deck's own frequency
     - loop benches (pass 1 prints the frequency it found)
     - compensated: the loop deck runs +3 / +2 / -8 ppm from 3.2 GHz after pass 1 at tt / ss / ff (CI run)
   * - F-4
     - the tdc bench's transfer check at tt reads 2 comparators more than 5 ps off their thresholds
     - medium
     - not found yet
     - tdc bench transfer check at tt; the loop benches print each conversion beside the measured error
     - 2 comparators off (CI run; pending ``tdc-transfer``); untrimmed, run A's conversions read 2.7 / 0.8 / 5.1 ps below the measured error on average at tt / ss / ff (CI run at 0cfd01c)
   * - F-5
     - the delay calibration stepped vdl_line the wrong way: the line's delay rises with j = 96 r + f of its code, the logic and its bench's plant had a larger code faster (failure 61)
     - high
     - the calibration steps j, a slow line to a smaller j, the lines get code(j); the logic bench's plant is the tdc bench's tt line runs fitted to a + b / (431 - j), its corner cases the tdc bench's ss and ff scales
     - logic bench calibration cases; the model's cold start on the pll bench's measured line tables
     - fixed: ready at every corner (CI run); see DR-9
   * - F-6
     - the common-offset search on G found LSB 15 ps with both lines slow at ss (failure 62)
     - high
     - each line's current stepped by a share of itself by its own sign
     - ``cal_delays_converge`` at the ss scales, the sweep
     - see DR-9
   * - F-7
     - FB's delay moved +-1 ps in a four-cycle pattern: the Gray flops clocked by fb loaded it by their state (failure 67)
     - medium
     - the Gray flops clocked from their own inverter off q4
     - divsel stage 5 (FB's delay cycle by cycle)
     - spread 0.07 ps at tt (design run at aca3d20), 0.15 / 0.04 ps at ss / ff (the stage run alone); the loop benches print FB's delay each cycle
   * - F-8
     - the model's DCO and TDC came from other decks than the loop run it is judged against (failure 68)
     - high
     - the model fitted from the run's own cycles before the step: DCO frequency, divider delay, thresholds from the whole TDC at the loop's codes with a common offset fitted on conversions 0 to 4, the reference buffer's own step
     - ``tests/test_loop_measure.py`` (each fit with known answers); row model_phase_step
     - model_phase_step 7.81 / 1.80 / 6.12 % at tt / ss / ff (CI run), 285.5 / 28.0 % at tt / ff in the CI run at 0cfd01c; run B fitted the same way (F-13)
   * - F-9
     - the zero-input mux is 5.94 ps asymmetric at ss against the plan's 3 ps (failure 72)
     - medium
     - none yet: it stands in the static phase error, within the row
     - pll bench ``zero_x_ps``; the patch zero_path_min_inverter (spe through the model's fit: 22.80 against 0.28 ps at tt, design runs on c4fbc67; not in CI for its time, pending ``fault-circuit``)
     - 1.30 / 5.94 / 2.14 ps at tt / ss / ff (CI run); pending ``tdc-zero-mux``
   * - F-10
     - the logic over the plan's cells and its register-to-register time over 10 ns (failures 65, 66)
     - medium
     - area cuts that keep the loop's arithmetic bit-exact (``make rtl-equiv``); carry-save sums into parallel-prefix adders for fc (failure 77); the cells need a shared start-up engine (the calibration's fixes added ~520)
     - logic bench ``rtl_synth_sky130_hd_cells``; ``make logic-timing``
     - 5846 cells against 4000 (a listed miss, CI run); register to register 8.88 ns at tt, met; the q inputs' half-cycle paths 5.96 ns after the REF fall, over (``make logic-timing`` at 9251bad; pending ``logic-timing``)
   * - F-11
     - a circuit fault of the DCO's coarse bank is not seen by any row
     - medium
     - fault coarse_bit4_oversized: bit 4 with 18 unit capacitors
     - row dco_overlap
     - caught: -53.2 % at tt with the patch (design run at d9330bc); the CI run's faults check
   * - F-12
     - the tune decks' operating point fails at ss with the prescaler's restart retimer (TSPC flops on a held clock), the DCO starts elsewhere and the tune took a wrong band (failure 73)
     - high
     - the dividers held in restart through the tune decks' operating point, released at 0.1 ns; the tune stops on a failed operating point, a deck drifting over 200 ppm between its halves, a band step outside half to twice the one before, a KDCO outside half to twice the plan's
     - ``tests/test_loop_tune.py`` (with excerpts of the CI run's logs at 45276bf); loop and loop_b benches at ss
     - the tune takes cb = 3, fc = 116 at ss with every deck converged; loop at ss: lock error 2.27 ps, 0 miscounts, correction 7.42 %, model_phase_step 1.80 % (CI run); tt and ff tune to the same codes as before
   * - F-13
     - run B's model took pass 1's DCO and the lines' nominal thresholds: model_freq_step 31.49 % at ff (failure 78)
     - high
     - run B fitted as run A, from its own cycles before the step (DCO and divider from FB edges 0 to 3, the whole TDC's thresholds with a common offset from conversions 0 to 2, the offset at the middle of the gap where two conversions disagree)
     - ``tests/test_loop_measure.py`` (NearestMatchOffset); row model_freq_step
     - 2.51 / 6.22 / 1.92 % at tt / ss / ff, met (CI run at 083ce99); 28.22 % at ss at 44f1e50 (failure 84) before FB's edge and the thresholds' time step were mended (failure 90); 31.49 % at ff in the CI run at 45276bf
   * - F-14
     - the bench's intended fine code ran one above the logic's in 2 cycles (run A at tt, run B at ff) (failure 79)
     - low
     - the measure's PI filter follows pi_filter.sv: fc before the integrator's update, r_q a cycle behind, conversion -2 read
     - ``tests/test_loop_measure.py`` (Intent, on the four runs' codes in ``tests/cases/pi_filter_runs.json``)
     - 0 cycles off the intended code in every loop and loop_b run at tt, ss, ff (CI run)
   * - F-15
     - r_q is registered while the loop is held, so the conversion made before loop_en enters the integrator's first update (+0.21 fine code at tt by arithmetic, up to ~1.3 at G near 64)
     - low
     - none yet: holding r_q at 0 until run would change every bench's lock path; the measure (F-14) follows the logic as it is
     - ``tests/test_loop_measure.py`` shows today's behaviour
     - open (pending ``rtl-rq-held``)
   * - F-16
     - the pll bench over the plan's 20 minutes (29.4 / 29.6 / 32.0 at tt / ss / ff in the CI run at 45276bf)
     - medium
     - restart decks one copy a deck (failure 82), a taps-only first trim deck, KLU for the line tables only (failure 81), spur bins without a whole FFT (failure 83), ISF kicks from 4 ns with a settling check; the margin decks keep 50 steps a cycle (failure 80)
     - ``tests/test_pllrows_time.py``; pll bench at every corner
     - 24.8 / 24.8 / 27.2 minutes at tt / ss / ff (CI run), over the 20 (pending ``pll-bench-time``); every figure within its own noise of the CI run at 45276bf
   * - F-17
     - the pll bench's dco_top deck at ss and its divider decks at ss and ff lose their operating point as the tune decks did (failure 73) and start from ngspice's transient fallback
     - low
     - none yet: their figures agree with the other benches (f_dco_max 3.2712 GHz against the dco bench's 3.2689 at ss); the restart hold of the tune decks to be carried over
     - pll bench logs (gmin and source stepping lines)
     - open (pending ``pll-op-fallback``; CI run)
   * - F-18
     - restart_delay_ps, taken by the model's cold start, is measured with the dividers on an ideal pulse clock, not dco_buf's ckd
     - low
     - none yet: the cold start holds with the restart delays measured, 335 / 304 / 52 ps at tt / ss / ff (CI run); the deck to be driven through dco_buf as div_delay is
     - pll bench restart decks
     - open (pending ``pll-restart-clock``)
   * - DR-29, DR-39
     - the model's, the spur's and the INL's thresholds are composed at x = 0 from ideal 20 ps edges, while the loop's TDC converts REF_CK from refbuf and FB from the counters at every input: run B at ss read 45.0 ps as 33.75 ps (failure 84); a transfer check on full conversions was priced at ~60 min a corner
     - high
     - FB leaves the counters through a copy of refbuf's squarer, and the two edges still differed (DR-42 matches them); every whole-TDC deck at trtol = 1, since tap times at the default were up to 8 ps off (failure 90); tap buffers tried and taken out again (failures 88, 90); the transfer bench measures the thresholds at their own inputs with REF_CK's and FB's real edges replayed at the TDC's ports, four inputs across +-270 ps and three with ideal edges, and splits the error by cause (failure 87)
     - row ``tdc_transfer`` (transfer bench, tt ss ff); ``tests/test_transfer.py``
     - met: 0.158 / 0.128 / 0.217 LSB at tt / ss / ff; the conversions agree with the x = 0 thresholds under a common shift, +1.9 ps or more at tt (8 of 16 codes), none needed at ss and ff; model_freq_step 2.08 / 6.13 / 2.05 %, met since its third attempt; 8.2 / 7.9 / 9.1 minutes a corner, within the 10 (CI run at fb4951c; pending ``tdc-transfer``)
   * - DR-42
     - REF_CK drove the TDC's start input and the logic's clock buffer, a load no transfer or loop deck carried; its edge slower than FB's; comments gave ~40 ps
     - medium
     - the logic's clock takes its own stage from refbuf's squarer; REF_CK's squarer and FB's output stage resized so the two edges match at the TDC's inputs; the REF and FB routes counted once, in the TDC (failure 95)
     - scratch decks copying the transfer bench's REF and FB decks with each block's load (at 77c0139); the tdc bench's edge figures
     - rises 57.0 / 66.6 / 50.0 ps (REF_CK) against 57.4 / 66.8 / 49.6 ps (FB) at tt / ss / ff (failure 95); the transfer bench prints them at every corner, the same to 0.1 ps (design runs at 007522e), and the tdc bench prints them too
   * - DR-44
     - the retiming flop's held-0 output leaks to 0.515 V over a 5 ns REF-high half at ff, 125 C; a held 1 sags to 0.85 to 0.95 V inside the flop at every clock rise
     - medium
     - none yet: the corner crossings run the tdc bench at ff, 1.71 V, 125 C (``make crossings``), but no bench watches the held node through the REF-high half or runs the reference's duty limits, and the datasheet that would state the reference's high-time limit is not written
     - scratch decks of 53 flops on the retiming clock's driver (failure 93); ``doc/crossings.rst``
     - open (pending ``retime-hold``, ``crossing-ref-duty``); tdc_lsb and tdc_range met at ff, 1.71 V, 125 C at 50 % duty (crossings at 70176e1, and on the extracted line at d54d887); at ss, 1.71 V, -40 C the extracted line reads 74.48 ps and the tdc bench can't reach 60 ps (pending ``crossing-line-cold``, ``crossing-tdc-cold``)
   * - DR-47
     - the logic bench's lock cases tested neither sign at the window's edges: a one-sign lock detector passed
     - medium
     - lock and loss cases at +-32 / 33 LSB/16 and +-192 / 193 at both signs, a transient of each sign in the wait for lock, the band-edge fine code 243 / 242 and 12 / 13, on the three-cycle logic
     - logic bench (``rtl_failures``, ``rtl_tests``); each one-sign slip of ``lock_det`` applied to a copy and caught
     - 57 cases, one listed miss (5964 cells against 4000), the new cases pass (design run rtl at 8404a85)
   * - DR-43
     - the dither's step error entered the jitter clipped at zero, against the mean step rather than LSB / 4; the dividers' noise path left out two of FB's three inverters
     - low
     - the steps held against k LSB / 4 and their share carried signed (failure 99); each edge's noise path read from the netlist (failure 100)
     - pll bench (``dither_err_*_ps``, ``jitter_src_dither_err_ps``, ``div_jitter_fs``); ``tests/test_tdcnoise.py``
     - step errors -0.30 / -0.32 / +0.58 ps at tt, up to +3.71 at ss and -2.12 at ff; signed share -0.230 / -0.506 / -0.115 ps; dividers 213.4 / 275.6 / 254.7 fs; jitter 1.287 / 1.272 / 1.076 ps (design runs pll at 48c2d9c; pending ``tdc-dither-steps``)
   * - DR-40
     - row tdc_transfer held thresholds composed from tap times against thresholds composed the same way at x = 0, while the whole TDC's decisions disagreed with them; no zero-input conversion was made with real edges, so the offset the trim can't remove never reached spe
     - high
     - the transfer bench judges the whole TDC's decisions (ten conversions with REF_CK's and FB's real edges, placed near the composed thresholds of comparators spread over the range in each configuration): the largest misplacement after the common shift that minimises it; the same bench converts with cal_zero set and finds the real-edge zero through the dither's four steps, and the pll bench runs those decks at its own codes and adds the real-edge offset to the model's spe. q0's fault (failure 101) was slow tap 0's fast edge: both lines' input buffers are now starved from the slow line's bias (failure 103)
     - row ``tdc_transfer`` (transfer bench, tt ss ff); row ``spe`` (pll bench, ``real_zero_offset_ps``); ``tests/test_transfer.py`` (the shift and misplacement, the input placement, the real-edge zero); ``tests/test_tdc_map.py`` (both buffers on the slow line's bias)
     - tdc_transfer 0 / 0 / 0 LSB on the extracted line (design runs at e7b4ba6, the CI run at d9ec247); 0.019 / 0 / 0 LSB on the schematic line (design runs at 1852bb2; 1.905 / 1.990 / 1.564 at 007522e before failure 103); spe 1.51 / 1.31 / 1.16 ps with the real-edge offset (real zero against zero_x_ps) -4.60 / -5.82 / -3.44 ps in it, FB leading (design runs pll at 323c216), met
   * - DR-45
     - the loop benches leave OFFS at 0, so the logic reads -5 LSB/4 at t_FB - t_REF near zero and the loop pulls toward a point ~18 ps away; no run shows the transistor loop's static phase error
     - medium
     - the loop benches' trim deck (``trim_zero``) converts with cal_zero set and with real edges at each dither step on the loop's own TDC, OFFS is what the logic's trim would average from them, written in the preload, and the reference is placed at the trimmed lock point; run A's mean t_FB - t_REF over cycles 1 to 5 is the project's row ``spe_loop``
     - row ``spe_loop`` (bench loop, tt ss ff); ``tests/test_loop_trim.py`` (OFFS as the logic rounds it, the lock point, the dither and configuration sequences); ``tests/rtl/tb_trim_seq.sv`` (the sequences against the RTL)
     - spe_loop 8.31 / 10.48 / 1.04 ps on the extracted line, met, OFFS -18 / -18 / -6 (design runs loop at e7b4ba6, the CI run at d9ec247); on the schematic line 1.16 / 6.34 / 2.85 ps at tt / ss / ff, met; OFFS -4 / -12 / -2; the run's own conversions read their zero at +8.13 / -0.65 / +4.34 ps against the trim's +1.96 / -3.77 / +3.84 (design runs loop at 323c216). The trimmed start took away the pull-in that had carried loop_correction (failure 104)
   * - DR-48
     - ss, 1.71 V, -40 C: ckd rose in 62 ps; the prescaler divided by 5
     - high
     - dco_buf widened; ckd rises in ~30 ps (failure 113)
     - crossings row ``div_count_buf``
     - 0 miscounts, seven corners (design runs at 3c3dac4)
   * - DR-49
     - the loop's model took the plan's dither steps and no comparator memory; one LSB misread at tt
     - medium
     - memory, offset and dither fitted to the loop's TDC; KDCO about the lock code (failure 114)
     - rows ``model_phase_step``, ``model_freq_step``
     - 16.25 / 0.31 / 5.07 %; 15.69 / 3.96 / 15.19 % (design runs at f601f1f)
   * - DR-50
     - after a cold start, a wanted ratio across 31.5 jumped N 32 to 31; lock lost, DCO to 3.30 GHz
     - high
     - the idle accumulator ramps from the integer side it last reached (failure 115)
     - logic bench ``switch_across_half_in``, ``_out``
     - pass, 0 cycles beyond 12 LSB, DCO 3.1013..3.2000 GHz (design run rtl at 263efcb)
   * - DR-51
     - at ff, 1.89 V, 125 C the delay calibration's search stepped one way and failed: the TDC at the seeds, LSB 8.20 ps
     - high
     - a one-way search pass runs again from where it ended, up to three (failure 118)
     - crossings' rows ``cal_lsb``, ``cal_range``; logic bench ``cal_delays_reach_corners``
     - 14.68 ps, 469.8 ps there; met at 8 of 12 crossings (make crossings at 1f29c8b); pass (make rtl-case at 90f4598)
   * - DR-52
     - a band step inside STEP entered KN; the mode switch then reached 2.93 GHz
     - high
     - voided: lock and STEP again, thrice, then registers' KN (failures 119, 120)
     - logic bench ``kn_band_step_in_step``, ``switch_after_kn_band_step``, ``kn_four_band_steps``
     - pass (design run rtl at 9a80610)
