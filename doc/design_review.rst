Design review table
===================

Every finding of the design reviews of hatch-vernier, in one table: the review of the plan
(DR-1 to DR-17), the second review of the plan (SR-1 to SR-6), the review of the first loop
(DR-18 to DR-24) and the revised plan's review (DR-25 to DR-28), and the faults found while
building. Each line gives the failing case, its severity, the fix or the reason for none, the
test or run that covers it, and its latest result with the run that made it.

Runs named here: **CI run** is ``signoff run signoff/hatch.toml`` as ``.ci/run`` makes it on
commit |ci|; **design run** is ``signoff sim signoff/hatch.toml BENCH --corner C`` run while
designing on the commit named. Every figure is from the schematic (no block is drawn yet)
unless it says model. Parts not built and figures not met stand in ``signoff/pending``.

.. |ci| replace:: 0cfd01c (79.4 minutes on 8 cores, 451.8 core-minutes; SIGNOFF OPEN for both configurations)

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
     - logic bench cases "dither subtraction", "dth changes only on falling edges"; the loop benches run with the dither on; the model carries the four measured dither delays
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
     - positional PI, alpha = 204/4096, rho = 41/65536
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
     - calibrate at the odd k nearest the target in the band found; binary search on G seeds sign-LMS
     - logic bench cases ``cal_delays_converge`` (N = 32, N = 31)
     - N = 31 passes (fold error -1.3 ps); N = 32 fails (fold error -3.0 ps against the case's 2 ps): a listed miss (``signoff/pending``)
   * - DR-10
     - offset trim before delay calibration mixes two code-0 comparators
     - medium
     - ``seq``: calibration, then trim, then lock again
     - logic bench cases ``cal_offset_trim_static_phase`` (N = 32, 31)
     - pass: mean phase 0.16 / 1.25 ps after ready (logic bench, CI run)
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
     - pll bench ``spur_dbc`` (model)
     - not measured: the pll bench does not yet feed the model the transistor TDC's thresholds (pending). The model with the plan's figures and 2.5 ps sigma comparator offsets reads -49.2 dBc worst over k (model test case, not a transistor fit)
   * - DR-15
     - transient TDC sweeps and settle runs too slow for CI
     - high
     - separable TDC characterisation; benches' step counts and minutes printed
     - every bench prints its minutes; README's table of jobs
     - CI run: 79.4 minutes on 8 cores; longest jobs the loop benches at ff (~61 minutes each); README lists every job
   * - DR-16
     - band-search windows push cold start past 30 us
     - medium
     - 32-cycle windows, TDC drift below, calibration seeded by a binary search
     - logic bench ``cold_start_to_ready_us`` (N = 32, 31) in its behavioural plant
     - 27.98 us in the logic bench's plant (CI run); row coldstart (model) not built: the model carries no restart yet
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
     - change since the first cycle after the step (6 for run A, 3 for run B), mean of cycles 8 to 10, model minus transistors over the transistors' change, printed as its size
     - ``benches/hatch/compare.py`` and its tests (a dead model reads 100, a factor of 2 reads 100, the wrong sign 200); rows model_phase_step, model_freq_step
     - model_freq_step met: 0.25 / 9.91 / 0.58 % at tt / ss / ff; model_phase_step missed: 285.5 / 268.2 / 28.0 %, since the transistors' change since cycle 6 is only ~0.6 ps at tt and ss and the model (nominal TDC thresholds) differs by 1 to 2 ps a cycle (CI run; pending)
   * - DR-18
     - after run A's 60 ps step the transistor loop removed ~60 % of what the logic intends; a cycle of latency unaccounted for
     - high
     - the logic registers the decoded error: two cycles of latency (1.11 MHz, 68.6 deg, 1.44 dB with the registered gains). The missing correction was found at its cause: the loop benches print each cycle's fine code beside the code the RTL intends (equal in 10 of 10 cycles), and the DCO drifted +100 to +150 ppm a cycle because the coarse bank's off plates started at 0 V under uic and charged with a 12 ns time constant; the loop deck now starts them at vdd and pass 1 re-tunes the fine code from the loop deck's own frequency
     - loop bench run A, rows loop_correction, model_phase_step
     - fine code equal to the RTL's intent in 10 of 10 cycles at every corner; correction 7.38 / 8.02 / 7.51 % at tt / ss / ff, over the row's 5 % (CI run). Before the coarse-bank start: 2.54 % at tt (design run at db1d34d)
   * - DR-19, DR-27
     - bias diode noise through 1.1 MHz/mV of pushing: -107 dBc/Hz at 1 MHz
     - high
     - vbp through 1.05 Mohm of res_high_po and 44 pF of MIM (corner ~3.5 kHz), a x8 replica drives vbp for ~0.5 us after enable
     - dco bench ``vbp_noise_nv_rthz`` and its split, ``pushing_mhz_per_mv``; pll bench's bias jitter line
     - resistor 0.43 / 0.41 / 0.46 and bias 0.21 / 0.18 / 0.24 nV/rtHz at tt / ss / ff, each under 0.55 (design runs at 1b4896c); bias line of the jitter estimate 0.131 / 0.055 / 0.220 ps at tt / ss / ff, pushing 1.159 / 0.530 / 1.717 MHz/mV (CI run)
   * - DR-20
     - the slow line's fastest code only a few ps under 75 ps at ss; an extracted line runs slower
     - high
     - line devices three times wider, reset devices 2 um
     - row line_reach (configuration ``vdl_line``, bench ``line``)
     - met on the schematic: 52.65 / 63.00 / 42.89 ps at tt / ss / ff (CI run of ``vdl_line``); on the extracted line once drawn (pending)
   * - DR-21
     - no junction areas in dividers, clock output, some of bias and dco; no wire estimates
     - medium
     - ad, as, pd, ps on every transistor; wire loads by the plan's rule on every net that leaves a block or crosses an array
     - every block bench at tt, ss, ff; ``tests/test_div_measures.py`` and ``tests/test_tdc_map.py`` check junction areas and tap wires in the netlists
     - moves recorded in ``doc/failures.md`` (failures 38 to 44); rows met before stay met (CI run)
   * - DR-22
     - loop_lock can't fail for an open loop or a loop of the wrong sign
     - high
     - rows loop_count (miscounts on the DCO's own edges) and loop_correction (negative for the wrong sign) at every corner
     - ``tests/test_loop_measure.py`` (miscounts, correction with known answers and both signs); loop bench
     - miscounts 0 and lock error 2.48 / 1.64 / 1.22 ps at tt / ss / ff; correction 7.38 / 8.02 / 7.51 % (CI run)
   * - DR-23
     - tune decks and loop deck simulate different oscillators (time step)
     - high
     - one maximum step, 1/(3.2 GHz)/50, and one set of options in every DCO deck; pass 1 re-tunes the fine code from the loop deck's own frequency
     - loop and loop_b benches at every corner; dco bench states its step
     - pass 1 found +437 ppm from the tune decks and re-tuned to +20 ppm at tt (design run at db1d34d); the loop deck starts within 2 ppm of 3.2 GHz after pass 1 at every corner (CI run)
   * - DR-24
     - the loop bench too slow for runs A and B in one bench
     - high
     - superseded by DR-26
     - see DR-26
     - see DR-26
   * - DR-25
     - restart held only the counters: first FB anywhere in a prescaler period
     - high
     - restart holds the prescaler too; its release retimed by a flop on ckd; the logic's ``band_search`` drives it
     - divsel bench restart stage (8 release phases); logic bench SR-2 case; loop deck wires the logic's restart
     - spread under one DCO period at tt, ss, ff, 0 miscounts (design runs at 949a235); the model does not carry the restart yet (pending)
   * - DR-26
     - run A costs 87 ms a point; A and B in one bench can't finish
     - high
     - two benches, ``loop`` and ``loop_b``, each with its own tuning and fit; tuning by secant steps; lead-in only what the logic's reset needs (two synchroniser edges each for reset and loop_en). The TDC's devices are ~90 % of a point's cost; ``.options bypass=1`` moved the DCO by 2 % and is not used
     - every loop run prints its steps, Newton iterations and minutes
     - run A at tt: 26,061 steps, 98,708 Newton iterations, 33.7 minutes; the bench 40.7 / 36.0 / ~61 minutes at tt / ss / ff, loop_b 43.4 / 38.2 / ~61 (CI run): over the 35-minute budget (pending)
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
     - compensated: the loop deck runs within 2 ppm of 3.2 GHz after pass 1 at every corner (CI run)
   * - F-4
     - the tdc bench's transfer check at tt reads 2 comparators more than 5 ps off their thresholds
     - medium
     - not found yet
     - tdc bench transfer check at tt; the loop benches print each conversion beside the measured error
     - 2 comparators off (CI run; pending ``tdc-transfer``); untrimmed, run A's conversions read 2.7 / 0.8 / 5.1 ps below the measured error on average at tt / ss / ff (CI run)
