# hatch-vernier: design failures

Each failure met while designing, with its cause and its fix (or "open" where it stands).
Scratch decks named here lived outside the repository.

## Loop and benches

1. **The logic's outputs never moved in the loop deck.** Cause: d_source reads a vector time
   written as `1e-10` wrongly and then drives nothing at all. Fix: the bus vectors are written
   in nanoseconds with the suffix `n`.
2. **d_source stalled again with a fast bus.** Cause: it drops events earlier than about 0.1 ns
   and then stalls. Fix: reset releases at 0.2 ns and the writes follow.
3. **d_cosim ports.** Verilator's shim passes each port bit by bit, most significant bit first,
   shifting an int, and Verilator orders the ports itself. Fix: a bench wrapper
   (`benches/cosim/hatch_cosim.v`) with ports of at most 31 bits; the bench reads the order
   from the generated `inputs.h` and `outputs.h`.
4. **Behavioural DCO: singular matrix at the operating point.** Cause: its phase node (a current
   into a capacitor) had no DC path. Fix: `.ic v(phi)=0` and 1e15 ohm to ground.
5. **Pass 1 and run A disagreed by one DCO period (310 ps).** Cause: div_sel was registered on
   REF_CK and came up only after the logic's reset synchroniser had seen REF edges, so the
   first feedback cycles were 31 or 32 periods long depending on the reference's phase. Fix:
   in integer mode `frac_acc` gives div_sel = NSEL at once (the counters sample it mid-count,
   DR-6), so the feedback phase does not depend on the reference.
6. **The DCO took over 60 ns to settle in the loop deck.** Cause: the logic's bias enable
   reaches the bias 0.45 ns after the start (d_cosim sends nothing before an input changes, so
   every output is 0 at the operating point), and the bias's strong off-state pull-ups moved
   vbp by 50 mV; the mirror recovers slowly (3.4 pF tail gate, ~0.4 mS). Fix: weak keepers in
   `bias` (a short enable glitch no longer disturbs it) and the bias's running operating point
   as an initial condition, as the tank's.
7. **The DCO pulls with vbp: about 2 MHz per mV at tt** (pass 1 scratch run: 3.8 mV of vbp
   settling against 8 MHz). The loop therefore starts with a few hundred ppm of settling left
   (about 12 ps of lock error with a behavioural TDC). Open: bias noise will weigh in the
   jitter budget; a filtered vbp is the first thing to try.

## Logic

8. **The first PI filter was 2973 cells alone.** Cause: constant multiplications at full
   product width. Fix: shifts and adds on narrow words, G to 1/16, gains registered.
9. **A product was truncated inside a concatenation** (it took the concatenation's width).
   Cause: self-determined width. Fix: explicit width casts (Verilator's width lint caught it).
10. **Yosys (slang) refused to elaborate** an unsigned INTEG port on a signed one. Fix: INTEG
    is signed throughout.
11. **q to fc in half a REF cycle does not close (open, reduced).** A rough Yosys and OpenSTA check
    (ideal clocks, no buffering or sizing; not the project's flow) misses by about 24 ns at
    ss and 10 ns at tt; counting 32 comparators alone takes ~5.5 ns at ss. To be settled with
    the flow: a register after the decoder (two cycles of latency: 14.7 % phase-step
    undershoot against 14.1 % in a linear model) is the likely fix. Now built (failure 45);
    the same rough check reads 11.6 ns register to register at tt (failure 52).

## DCO

12. **Start-up kick too large:** 0.4 V between p and n left 135 mA in the coil (it shorts p and
    n at DC): a 3 V swing, forward-biased junctions and a transient that crawled. Fix: start
    30 mV apart.
13. **No headroom with plain pfet_01v8:** a W = 200, L = 0.5 tail gave 0.7 mA at 1.2 V. Fix: lvt
    devices for the tail and both pairs.
14. **Tail in triode:** a W = 400 tail had 0.25 to 0.3 V across it and 3.75 (ss) to 4.97 mA
    (ff). Fix: tail W = 800, pairs 240 / 90: 4.5 to 5.3 mA.
15. **Scratch decks read 0.28 % low.** Cause: without signoff's start-up file (ngbehavior=hsa).
    Fix: scratch decks get the same `.spiceinit`.
16. **`meas ... when v(p,n)=0` fails in a control block.** Fix: `let vd = v(p) - v(n)`.
17. **Fine step above the 130 kHz budget (closed by failure 40):** 133.5 kHz at tt, 142.9 kHz at ff at 3.2 GHz
    (dco bench). The unit is already the smallest hvt gate; a fine bank on a node tapped
    through a series MIM would give about 0.85 times.

## Dividers and clock output

18. **clkbuf with Wp = 2 Wn gave 47.6 % on both outputs.** Cause: both rising edges reach
    mid-swing late, an error common to both sides that cross-coupling can't average. Fix:
    Wp = 3.4 Wn (49.8 %).
19. **divsel's toggles first landed 2.7 ns from FB.** Cause: predicted from the first FB edge
    after power-up, which ends a partial count. Fix: predict from the first full count.
20. **The start-up check failed wrongly** (its window left one full gap in the deck). Fix: the
    window starts at 8 ns.
21. **No 3-flop TSPC counter of 7 with one gate a flop exists** (exhaustive search): a 4-flop
    ring with NOR feedback, all 16 states joining the ring, so no reset is needed.

## TDC

22. **Per-cell binary starving legs barely tuned** (38 to 45 ps over the whole code): the off
    legs' diffusion held more charge than an edge uses. Fix: one current DAC per line biasing
    a single starving device per timed inverter.
23. **Switched-capacitor tuning was far too slow** (207 ps at code 0): the switches' drains load
    the node even when off. Dropped.
24. **Plain two-inverter cells were too slow** (78 ps at tt with 7 loads). Fix: cells timing only
    the rising edge, LVT NMOS, 8 um stage-2 PMOS, 0.5 um saff inputs.
25. **Starving the untimed devices stopped the lines resetting.** Fix: those devices are unstarved.
26. **DAC power about 0.9 mW a line.** Fix: legs at L = 20 um, mirror ratio 5.
27. **line_codes over-loaded the fast line** (the TDC ran 4 % faster). Fix: half the d loads with
    source and drain at vdd.
28. **First dither caps gave 2.4 to 2.9 ps steps.** Resized to 3.7 to 4.5 ps at tt. Open: the
    steps are RC delays and do not follow the calibrated LSB (about +-28 % over corners).
29. **Full-TDC decks at 5 ps steps took over 20 minutes.** Fix: 20 ps maximum step in the tdc
    bench's transfer check.
30. **Comparators read 1 only when d led ck by 60 to 190 ps inside the TDC** (transfer check,
    44 errors at tt), though alone a saff's offset was ~10 ps. Cause: the saff's reference
    device had its gate at vdd, so whether d won depended on the level its ramp had reached
    during the evaluation, which the taps' slow, loaded edges and kickback move. Fix: the
    reference device is the input's twin with its gate on ck, so the StrongARM compares the
    two edges and is balanced by symmetry. The transfer check at tt then read 0 errors, and 1 (a
    reading more than 5 ps off its threshold) with the final line codes (CI run).
31. **The two lines' tap 0 were 12 to 14 ps apart at x = 0.** Causes: the line's input buffer was a
    starved copy of the unit cell (one cell of delay, tauS - tauF, between the lines), and then,
    unstarved, it drove 8 ck loads in the slow line against 7 lighter d loads in the fast one.
    Fix: an unstarved buffer, and fast tap 0 (no comparator on it) loaded as the slow taps: 0.4 ps
    apart in the tdc bench at tt.
32. **LSB 18.3 ps at ss** (the first CI rehearsal): with the symmetric saff's heavier ck load the
    slow line's fastest code gave 79 ps. Fix: the bias mirror of the delay lines at 3/20 in place of
    1/5, so every code gives a third more current: LSB 14.2 to 14.5 ps over the corners (CI run).
33. **LSB 13.48 ps at tt** with the final mirror: the tdc bench's load model for the fast taps (half
    the d inputs on, half precharged) read tauF 0.9 ps slow against the full TDC. Fix: three
    quarters on, a quarter precharged (all on read 1.1 ps fast): 14.26 ps at tt (CI run).
34. **The loop deck's operating point took minutes** (gmin stepping through the TDC's 128 latches
    and 52 flops). Fix: the loop deck starts with uic from its initial conditions; the supply gets
    its own (an unset supply node stepped to vdd at t = 0 and kicked vbp to 2.4 V), and the
    reference buffer starts on its periodic steady state (from its DC operating point its
    period was still 7 ps long after 60 ns).
35. **Run A's cycle 0 was counted one edge early**: the reference buffer gives an edge 9 ps after
    the start, before the logic's reset releases, which the bench counted and the logic does not.
    Fix: both counts start at the reset's release (0.2 ns).
36. **At ss and ff the loop deck's DCO is off the tuned frequency (cause found: failure 55).** The tune decks, at
    fixed codes from their operating point, put the DCO within 33 ppm of 3.2 GHz, but pass 1
    of the loop deck (uic start) shows feedback periods of 10.0149 ns at ss and 9.9882 ns at ff
    after 40 ns (1,500 and 1,200 ppm), against 10.0004 ns at tt. At ss run A then reads 34.3 ps
    of lock error (CI run; the row judges tt only). Not found yet: the bias's settling from
    its initial condition at those corners is the first suspect.
37. **At ff the loop bench ran past signoff's 60-minute limit (open)** in the CI run: run A takes
    more time points there (pass 1: 12,510 against 8,551 at tt for the same 42 ns). No row reads
    the loop bench at ff yet (the model rows are pending); run B doubles the
    bench, so its time is the first thing to cut (fewer tune decks, a shorter start).

## Parasitics, bias filter and delay line (design review DR-19 to DR-21, DR-27)

38. **Duty at ss rose to 51.72 % with junctions and wire loads** (clkout bench, o 51.72 %, ob
    50.73 %). Cause: the 40 fF output wires and the junctions moved clkbuf's rise and fall
    balance, and clkdiv2's 1.5/0.75 um first stages left xb settling late at ss. Fix: clkbuf
    Wp = 3.0 Wn, clkdiv2 first stages 2/1 um: 49.17 / 50.78 / 49.23 % at tt / ss / ff with no
    samples (design runs at b67a18f). Power of clkdiv2 and clkbuf rose from 4.52 to 5.16 mW at
    tt, dco_buf from 1.21 to 1.52 mW.
39. **The dividers' top frequency at ss fell to 3.19 GHz, under the DCO's 3.29 GHz**, once
    junctions were counted. Cause: junction capacitance on the first flop's first-stage node
    behind a 3-device pull-up stack. Fix: stack diffusions shared as laid out, the stack at 4 um,
    the loop inverter 3/2 um: 4.78 / 3.80 GHz at tt / ss from the divsel bench's bisection
    (design runs at 949a235; ff's search did not finish there). Driven through dco_buf by a
    tank-like sine, the pll bench read 2.94 GHz at ss on an earlier merge (2c24473), failure 56.
40. **Fine step over 130 kHz (failure 17).** Fix: the fine bank sits on taps behind series MIMs
    (~0.85 pF), held at the tank's DC through res_high_po: KDCO at 3.2 GHz 112.0 / 110.8 /
    116.2 kHz at tt / ss / ff. Cost: the bank bends 4.4 to 5.2 codes at mid-scale; the model's
    fit carries the bend. The DCO's range moved down ~23 MHz and its least overlap from 44.3 to
    36.2 % (ss) (dco design runs at 1b4896c).
41. **The kit's MOS capacitors read almost nothing with drain tied to source** (a 10 x 10 um
    lvt pfet: 1.8 fF at 1 MHz against ~0.8 pF), and its varactor kicked vbp to 2.4 V under uic
    (its charge node starts at 0) and stopped an operating point on a high-impedance node. Fix:
    MIM capacitors for the bias filter (44 pF) and its start-up timer.
42. **A plain switch across the filter resistor started the tail too slowly** (4.5 mA after
    2.3 us), then **vbp stepped 15 mV when the window closed**, then **the open switch leaked
    6 nA into the filter** (1.5 mV offset). Fix: a x8 replica of the diode drives vbp during
    the window; the switch opens before the replica turns off; a T switch with its middle held
    at the diode's node.
43. **The slow line's fastest code gave 110.7 ps at ss once the tap wires were added.** Cause:
    23.2 fF of wire doubled the tap load and the cell was limited by its own drive. Fix: timed
    devices three times wider: 52.65 / 63.00 / 42.89 ps at tt / ss / ff (line bench). The lines
    then **stopped resetting** (1 um reset devices against the tripled loads, 0.54 ns a cell on
    the falling edge). Fix: 2 um reset devices (~3 ps of reach at ss). TDC power rose from 1.37
    to 2.34 mW at tt, over the plan's 2 mW (open).
44. **An instance multiplier on a saff was ignored**: the kit's transistors are subcircuits
    inside it, so m = 4 drew the charge of one, the dummies were light, the cells bowed from 64
    to 75 ps along the line and LSB was 11.95 ps at ss. Fix: merged dummy devices of summed
    width; the netlist test rejects multipliers. A 0.375 um dummy then had no kit model
    ("could not find a valid modelname"): lone dummies are 0.5 um, and the test checks widths.

## Logic (start-up, lock, canceller, mode switch)

45. **Two cycles of latency** (failure 11, DR-18): the decoded, cancelled error is registered
    before the PI filter, and fc registered at the next rise; alpha = 204/4096, rho = 41/65536:
    1.11 MHz, 68.6 deg, 1.44 dB by a linear-loop calculation.
46. **The logic with lock detection, canceller and mode switch came to 4923 generic cells.**
    Cause: wide fixed point, 32-bit shift-add chains, a separate adder for the held fc, a serial
    multiplier for the fc step. Fix: one product G e, gains at the needed precision, one shared
    adder, a 1/64 ramp in place of the multiplier: 3795 generic (3099 library) cells. With the
    sequencer, band search and calibration it is 5345 sky130_fd_sc_hd cells against the plan's
    4000 (open, a listed miss of the logic bench).
47. **Canceller gain 0.44 % off with sign-sign LMS** (1.5 ps TDC noise, k = 57); a random
    threshold on the sign gave 0.40 %. Cause not isolated. Fix: sign-data LMS, 0.197 %.
48. **The first band-stepping mode switch left the band** (3.0855 to 3.2166 GHz): the whole fc
    step at once clipped while cb stepped, and a one-cycle skew between cb and its fc preset
    gave a 14 MHz dip. Fix: cb moves at the edge of its preset; the ratio ramps by 1/64 with
    band steps made first when fc lacks room: 3.1014 to 3.2002 GHz. The ramp then **ran on
    while the loop was held** and moved cb at the next start. Fix: with the loop held the
    ratio is taken at once.
49. **Held fc read 193 for a negative INTEG** (a zero-extended concatenation). Fix: `$signed`.
    **Icarus rejects array parameters and an enum ternary.** Fix: flat vectors from the map
    generator; if/else.
50. **Band search miscounted** (a 2-bit Gray step widened before its modulo), **raced the
    plant** (a blocking write of fbcnt), and **its +-1 check picked the wrong band in 4 of 24
    runs** (scored by where FB starts). Fix: a 2-bit step, a synchroniser on fbcnt, drift rates
    compared: 24 of 24.
51. **Independent binary searches of ds and df from mid-code ended at LSB 7 ps**: far from the
    target the fold codes lose their width and both readings are wrong. Then **LSB settled at
    14.06 ps with G = 0**: G measures the mean code width, folds included. Fix: one common
    search from the seeds on G, then LMS with ds on G + D and df on D alone. Open: the fold-hit
    count gives about +-3 ps a run (``cal_delays_converge`` at N = 32 reads -3.0 ps).
52. **Timing** (rough Yosys and OpenSTA at tt, no buffering, not the project's flow): 21.7 ns
    with the held fc feeding the checks, 18.3 ns with start-up selects in front of the
    multiplier. Fix: registered fc for the checks, registered start-up settings, the trim's
    zero made in the canceller's register: 11.6 ns register to register (open).

## Model

53. **The model ran at 0.84 to 0.89 M REF cycles/s.** Cause: Verilator re-ran the whole TDC
    decoder on each of three evaluations a cycle, and its per-evaluation call locks a mutex
    twice. Fix: the retiming flops in the model's top, so the decoder runs only when its inputs
    change, and the internal evaluation called directly (a link error, not a silent change, if
    Verilator renames it). **The divider in the model applied div_sel a count late**: the
    cancelled error jumped -20 LSB at every wrap. Fix: div_sel sets the count in which it is
    sampled, as the divsel bench shows. **Noise made it slow** (0.49 to 0.6 M/s, the logarithm of
    the Gaussian generator). Fix: the ziggurat method.
54. **Comparator noise whitens the quantisation noise**: without it the loop shapes the
    quantisation error (0.61 ps); 1.5 ps of comparator noise takes it to 1.01 ps (model with the
    plan's noise figures). The plan's 0.30 ps line for TDC noise is low.

## Loop benches

55. **The loop deck's DCO drifted +100 to +150 ppm a cycle through run A** (failure 36's cause,
    and DR-18's missing correction): the coarse bank's off plates start at 0 V under uic and
    charge through ~19 kohm with up to 16 x 38 fF, ~12 ns. Tune-style decks at tt started as the
    loop deck went from -2,212 ppm (5 to 10 ns) to +102 ppm (55 to 60 ns); with those plates
    started at vdd they held at +205 to +236 ppm. Fix: the loop deck starts them at vdd, and
    pass 1 re-tunes the fine code from the loop deck's own frequency. `.options bypass=1`
    **moved the DCO** (-19,783 ppm in a tune deck): not used in any DCO deck.
56. **The dividers miscounted behind dco_buf at ss from 2.98 GHz** (pll bench at ss on 2c24473:
    the prescaler held in /5), with ckd's edges 88 ps at ss. The divsel bench's fix (failure 39)
    came after that merge; the CI run's pll bench judges it (row div_margin).
57. **Phase-noise kicks of both signs disagreed by 17 to 19 %** of the ISF's rms at 6.25 ps.
    Fix: 3.125 ps in the ISF deck and the mean of + and - kicks. `wrdata` of `onoise_spectrum`
    after a swept noise analysis wrote nothing: `noise1.onoise_spectrum`, `destroy all` after
    each run, and a missing spectrum fails the bench. With the unfiltered bias the jitter
    estimate was 6.12 ps (vbp at 62 nV/rtHz); filtered, the bias line is 0.13 ps.
58. **A circuit fault aimed at the jitter row was not caught (open).** With the bias filter's
    MIM at m = 2 in place of 24 (a scratch copy, pll bench at tt on b619ccc's tree), vbp's
    noise at 1 MHz rose from 0.48 to 3.71 nV/rtHz and the linear-loop estimate's bias line from
    0.13 to 0.92 ps (total 0.98 to 1.34 ps), but the model's jitter read 1.255 ps against 1.262
    clean: the fit folds the bias noise into the DCO's flicker corner (0.53 to 11.0 MHz), and
    the model's figure barely moves with it. The fault was not committed; the model's handling
    of the bias noise is to be found before a circuit fault is aimed at it.

## Cold start in the model

59. **The band search read every drift bit as slow after a restart** (the model's cold start at
    tt numbers: cb 0 for 9, 29 of 32 starting bands never ready). Cause: the counters loaded
    count 6, so the first FB came 2 to 3 DCO periods plus the dividers' delay after the release,
    1.01 to 1.29 ns after the REF edge on transistors; the next FB reached the TDC ~1 ns after
    the next REF edge, far outside its +-240 ps, and the window's conversions read end codes.
    The logic bench's plant put the first FB at a chosen point in range, so it never showed.
    Fix: the counters load count 0 (FB high, mc = not div_sel) and the prescaler's release is
    retimed by three flops on ck, so the first FB comes 30 DCO periods after the edge that
    first sees the release at N = 31 and 32 alike: one REF period after the releasing edge.
    divsel restart stage: mean offset -0.33 / -0.02 / -0.54 DCO period at tt / ss / ff (tt in
    the bench at dbde647, ss and ff in scratch runs of the stage at 43611b3); the model's cold
    start reaches ready in its own band from all 32 starting bands with restart_delay_ps 250 to
    550 ps (339 ps at tt). Open: ff lands half a period early; the logic's own clock-to-restart
    delay adds to restart_delay and is not in any bench.
60. **The restart retimer on a buffered clock** moved the window 3/8 of a DCO period early and
    raised the dividers' power from 0.61 to 1.03 mW at tt. Fix: flops on ck that idle at 0.
    With mc's pfet in the retimer's aoi at 0.42 um one release in eight slipped a period at ss:
    2 um. The ideal-clock top frequency at tt fell from 4.781 to 4.734 GHz on the buffered-clock
    version (prescaler held in /5 at 4.781 GHz); cause not found (open).
61. **The delay calibration stepped the lines the wrong way.** Cause: vdl_line's DAC leaves
    431 - j units of current (j = 96 r + f of the code 128 r + f), so a larger code is a longer
    delay, with a drop at each range boundary; the logic and its bench's plant took a larger
    code as shorter (tau0 512 / (512 + code)). On the pll bench's measured tables the model's
    cold start drove ds, df from 314, 282 to about 40 and failed. Fix: the calibration steps j,
    a slow line to a smaller j, and the lines get code(j); the logic bench's plant is the
    tdc bench's tt line runs fitted to a + b / (431 - j), its corner cases the ss and ff lines
    (common scale 1.117 and 0.890, the fast line's own 1.050 and 0.991, from the tdc bench's
    codes there).
62. **The common-offset search found the LSB at the wrong scale.** With the real lines at ss
    the search on G alone stopped at LSB 15 ps with both lines slow (tauS ~88 ps, eps -13 ps),
    out of the LMS's reach: the LSB alone does not fix the scale. Fix: each line's current is
    stepped by 1/4, 1/8 .. of itself by its own sign (sS = G + D, sF = D), a quarter of that
    when the signs differ (opposite steps move eps ~5 times as far as the LSB). Logic bench:
    ss-like N = 32 LSB 14.84 ps, eps -0.77 ps; ff-like N = 31 14.76 ps, -0.96 ps; the sweep of
    12 spreads 3 outside (worst eps -2.98 ps, LSB -0.63 ps): a listed miss.
63. **The fold statistic was too noisy for one-window decisions** (-3.0 ps at N = 32 on the old
    plant): with the LFSR's dither D's hits spread by 3.5 a window at the target. Fix: a
    window's own dither (four windows a 256-point grid), then three blocks of four windows with
    steps in proportion to their sums.
64. **q reached the calibration's sums combinationally** (9.63 ns after the REF fall at tt).
    Fix: registered code and error into tdc_cal.
65. **The logic came to 5345 cells against the plan's 4000** (listed miss). Cuts where the
    sequence allows (one adder for the integrator's two updates, the rate check by shifts, the
    band preset from lock_det's flags, narrower delta-sigma terms, KN and G through one adder)
    took it to 5053; the calibration's per-line search added ~270: 5325 at tt. The rest needs a
    start-up engine shared by band search, calibration and the sequencer, or looser exactness
    in the loop's arithmetic (the multipliers of pi_filter and canceller, ~740 cells, must stay
    bit-exact for the model and the transistor loop). ``make rtl-equiv`` runs the old and new
    logic side by side: 179,717 cycles identical in lock.
66. **Register to register, e_c to fc, 12.8 ns at tt** (``make logic-timing``: Yosys to
    sky130_fd_sc_hd, OpenSTA at 10 ns, no buffering) against 10 ns (open): multiplier, alpha's
    four terms, fc's sum and clip in one cycle; a fused sum read 10.88 ns at +130 cells.

## Dividers and the loop's model

67. **FB's timing moved +-1 ps in a four-cycle pattern** (the CI run's loop at tt: FB's delay
    from its DCO edge 46.3, 45.3, 46.4, 47.4 ps repeating): the Gray-count flops were clocked by
    fb, and loaded it by their state at its rising edge; a 25 MHz pattern in FB and ~1.1 ps of
    the model's 1.7 ps miss on model_phase_step. Fix: the flops clocked from their own inverter
    off q4. FB's delay spread 2.1 ps to 0.07 ps at tt (divsel stage 5), 0.15 ps at ss and
    0.04 ps at ff (the stage run alone).
68. **The model's DCO and TDC came from other decks.** Its frequency came from pass 1 (11.5 ppm
    off the run at tt) and its thresholds were nominal, so conversions 4, 5 and 7 read one code
    off and the fine codes differed by 2 in cycles 6, 7 and 9 (-42.8 %). Fix: the DCO's
    frequency from the run's own cycles 0 to 4 (the DCO edges that end the counts), the
    divider's delay from the run's FB edges 0 to 5, thresholds from the whole TDC at the loop's
    codes with their common offset fitted on conversions 0 to 4, the step from the reference
    buffer's own deck: 4.93 % at tt (loop bench at b3cf22f). The offset's best interval is
    +4.75 to +11.75 ps and conversion 6 flips at its middle: -15.5 % to +4.9 % across it.
69. **Starting dco_buf settled moved the run's FB 4 DCO periods off pass 1's at ss** (loop at
    b3cf22f: lock error 1249.85 ps): the dividers' start depends on small differences between
    the decks. Reverted: dco_buf starts at 0 V and the divider's delay settles over the first
    FB edges (28.6 to 47 ps at tt), before cycle 0.

## Pll bench

70. **The spur run stopped at k = 7** ("needs cb = 16, fc = 2.9"): the model centres a ratio's
    fine code on f_dco_fc, and the fit gave the frequency at fc = 64. Fix: at fc = 128.
71. **Delay-line decks depended on their length** (code 0: 52.65 ps in a 2.5 ns deck, 53.0 ps in
    8 ns): ngspice's default largest step is the stop time over 50. Fix: the table deck fixes a
    50 ps largest step, all codes in one deck.
72. **The zero-input mux is 5.94 ps asymmetric at ss** (1.30 at tt, 2.14 at ff; pll bench)
    against the plan's 3 ps (open): the trim takes it for the TDC's offset, so it stands in the
    static phase error.
73. **The loop benches stopped in their tuning at ss** (CI run at 45276bf: "3.2 GHz lies outside
    band 4's fine range (fc would be -257)", loop and loop_b alike). The tune decks' operating
    point now fails at ss (gmin and source stepping, "singular matrix: check node
    xdcobuf.ah") with the dividers' new restart retimer and Gray clock in the deck, and the
    transient's own operating point lands elsewhere: band 3 read 3.20945 GHz against 3.19866 in
    the CI run at 0cfd01c, band 4's fine-code deck gave a fourth of the slope, and the secant
    tune took band 4. The same band-3 deck run alone with the cells of the CI run at 0cfd01c
    converges and holds 3.1937 GHz from 8 to 16 ns; with this run's cells its operating point
    fails and the DCO drifts from 3.1966 to 3.1923 GHz over those 8 ns. Cause: in DC dco_buf
    holds ckd at vdd, so every TSPC flop stands on a held clock with floating dynamic nodes;
    the prescaler's three retimer flops left the op no solution at ss (the old prescaler with
    the new counters converged; the new one without its retimer converged; an .ic on the
    retimer's nodes did not help). Fix: the tune decks hold the dividers in restart through
    the operating point and release them at 0.1 ns; band 3 at ss then reads 3.19865 GHz
    (+23 ppm between the deck's halves) and the tune takes cb = 3, fc = 116. The tune now
    stops on a failed operating point, a deck that drifts over 200 ppm between its halves, a
    band step outside half to twice the one before it, or a KDCO outside half to twice the
    plan's 120 kHz (tests/test_loop_tune.py, with excerpts of the CI run's logs). Loop at ss
    (design run at a1e82c3): lock error 2.27 ps, 0 miscounts, correction 7.42 %, model 1.80 %.
    Pass 1 and the runs start with uic and solve no operating point, so they were not
    affected.

## Logic (calibration, trim, timing)

74. **The delay calibration left 3 of 12 spreads outside** (logic bench, CI run at 45276bf):
    each block moved both lines by the same number of j codes, sized from G alone, at a loop
    gain of 0.8 to 2.2 over the spreads (a line's delay per code runs 0.05 to 0.31 ps), and the
    search steered the fast line on D alone. Fix: each line's own error from both sums
    (e_s = G + 1.125 D, e_f = G + 6.75 D), steps scaled by the line's gain (e I^2 / 2^19 codes,
    I = 431 - j), block gains 1, 1, 1/2; 0 of 12 outside (logic bench at 9251bad), 2 of 576 in
    a scratch sweep of 48 starts (123 of 576 before).
75. **The new step put a 12.1 ns path in the calibration** (two products into the code adder).
    Fix: each step sized a cycle before it is made, the line's current registered a cycle
    ahead, the window's first cycles as registered flags: 8.35 ns.
76. **The trim's mean phase at N = 31 was -2.15 ps** (against 2 ps): the calibration left
    eps at -0.96 ps, so one nominal threshold built from comparators (m, n) and (m+4, n+5)
    differed by eps across configurations, and the loop settled inside a step of the mixed
    configurations' staircase that the configuration-0 trim never read. Fix: the tighter
    calibration (eps -0.06 ps) and the trim under the loop's own configurations: -1.08 ps
    (logic bench at 9251bad). A dithered trim without comparator noise resolves the offset
    to LSB/4 only: up to 2.18 ps over 40 plant offsets in a scratch sweep.
77. **e_c to fc took 12.8 ns** (make logic-timing): Yosys maps the adders as ripple chains
    and this flow inserts no buffers. Fix: carry-save sums into parallel-prefix adders, the
    held fc in its own adder, run's select at the end (with run inside the sum, fanning out to
    79 loads, one synthesis gave 10.25 ns): 8.73 ns, the same integers (make rtl-equiv,
    179,717 cycles), ~220 cells more. The logic now has 5,846 cells against the plan's 4,000.

## Loop benches (fit of run B, intended codes)

78. **Run B's model was 31.49 % off at ff** (CI run at 45276bf): its fit took the lines'
    nominal thresholds (m tauS - n tauF), which read the loop's conversions ~9 ps high, so
    after the step the model corrected 7.3 fine codes against the transistors' 5.7 (run
    offline on that run's folder: the run's own DCO alone gave 19.5 %, the whole TDC's
    thresholds with their offset alone 7.6 %; KDCO from the run's codes was within 0.5 % of the
    tune decks'). Fix: run B fitted as run A, from its own cycles before the step (DCO and
    divider from FB edges 0 to 3, the whole TDC's thresholds and their common offset from
    conversions 0 to 2): 7.58 % at ff, 7.55 % at tt (design runs at 9bd4686). One code in the
    offset's window is worth ~6 %: at ff the window is a single grid point.
79. **The intended fine code was one above the logic's in 2 cycles** (run A at tt, run B at
    ff): the measure's PI filter took fc from the integrator after its update and left out
    conversion -2, whose rho term the RTL's r_q carries into the first update. Fix: the
    measure follows pi_filter.sv; 0 mismatches in loop tt, loop_b tt and ff (design runs at
    9bd4686), the four runs' codes a test case.

## Pll bench time

80. **Divider-margin decks at 25 steps a cycle miscounted at 5.427 GHz at ff** (the margin
    fell from 58.125 to 56.25 %): near their limit the dividers' count depends on the time
    step. Fix: the margin decks keep 50 steps a cycle.
81. **KLU in the whole-TDC decks moved the trim by a code at tt** (tauS 74.71 for 74.70 ps,
    ds 315 for 316, zero_x 1.84 for 1.30 ps): another solver moves the step choices by
    0.01 to 0.07 ps and the trim's rounding flipped. Fix: KLU for the line tables only.
82. **The 8-copy restart deck took 288 s** against 94 s for eight one-copy decks: the clock
    node shared by every copy makes the matrix slow to factor. Fix: one deck a copy.
83. **The spur run spent 81 s in a pure-Python FFT** of every segment for 93 bins read. Fix:
    Welch's density at the spur bins only (welch_grid, equal to the FFT's to 1.5e-13).

## Loop benches at ss

84. **Run B's model is 28.22 % off at ss** (CI run at db9278c; 7.55 % at tt and 7.58 % at ff
    in design runs at 9bd4686), over the row's 20 %. Not the offset: over the whole window
    where the model reads conversions 0 to 2 as the transistors (+2.25 to +11.75 ps) the
    figure is +28.18 % (the model rerun on that run's fit by a scratch script, offsets in 0.5 ps steps).
    Two differences read in that run: (a) the first cycle after the step: t_FB - t_REF moves
    +6.67 ps in the transistors and +1.19 ps in the model, which takes the step at the
    source's crossings (REF_CK follows them by 6.19 ns at ss; run A's model gets the step
    that REF_CK takes from the reference buffer's own deck, run B's does not); (b) after the
    step the transistor TDC reads 10 to 17 ps below t_FB - t_REF at +35 to +63 ps (e.g. 45.0 ps
    read as +9, 33.75 ps) where the model's thresholds read near the input (46.9 ps as +14,
    52.5 ps): the common offset fitted on conversions near zero can't carry that. Open: the
    reference buffer's own deck with run B's frequency step, and the loop's TDC transfer away
    from zero (pending tdc-transfer).

## Noise sources on transistors (the design review, DR-34)

85. **The comparators' noise read 1.85 ps at tt** (scratch deck at aa46a66): the whole saff at
    its own operating point with d = ck = vdd / 2 sits at the latch's balance (sb = rb = 1.26 V,
    the precharge half on), where the cross-coupled NMOS and the precharge PMOS give 92 % of the
    noise at 1 GHz and the pair's gain to sb - rb is low; at ss the same point read 0.325 ps.
    Fix: the integration phase, sb and rb held at vdd and their current difference referred to
    d (the pair 58 % of it): 0.226 / 0.236 ps at tt / ss; the balance point is printed as an
    upper bound (jitter 1.278 ps with it at tt; design runs at bf817d3).
86. **The dither's delays from the slow taps alone spread 1.7 ps along the line at dth = 3**
    (scratch decks at aa46a66), over the 1 ps check: the fast taps move by up to 1.8 ps with dth,
    as the comparators load them by the slow taps' timing. Fix: the delay a dth is the mean shift
    of the 52 thresholds (ts[m] - tf[n]), spread 1.4 to 2.8 ps at tt and 2.9 to 3.6 ps at ss.

## Transfer bench

87. **The composed thresholds miss the row with REF_CK's and FB's real edges** (transfer bench,
    design runs at 0c16ab5 tt and ss, 4766939 ff; `signoff sim signoff/hatch.toml transfer`):
    every one of the 52 thresholds at its own input lies below the x = 0 thresholds from ideal
    edges that the model takes, 4.7 to 9.8 ps at tt, 6.7 to 13.5 at ss, up to 4.2 at ff
    (transfer_err_lsb 0.650 / 0.893 / 0.280 LSB against 0.25). By cause: (a) the edges: the
    start path to slow tap 0 takes 25 / 36 / 16 ps (tt / ss / ff) longer after REF_CK (88 / 104 / 76 ps
    rise, 20-80 %, at tt / ss / ff with the TDC's load, scratch decks at 74131ac) than after an ideal 20 ps edge, the stop path 34 / 49 / 20 ps longer after FB
    (~140 ps 20-80 % at tt from the counters' output stage), so the stop path's extra 9 / 13 /
    4 ps lowers every threshold alike (transfer_edges_lsb 0.65 / 0.77 / 0.23); cal_zero sends
    REF's edge down both lines and can't see it. (b) The loading: with real edges a threshold at
    its own input moves at most 3.0 / 5.2 / 3.1 ps from its value at x = 0 (0.20 / 0.34 / 0.20
    LSB); tauF rises ~0.5 ps a cell from x = -270 to +270 ps at every corner. (c) The saff
    offset: the tap edges match characterise's within 2 ps and the isolated saff reads the same
    offset at them (14 / 18 / 14 ps, 4 ps steps), but the comparators' own decisions agree with
    the composed thresholds only when these are raised a further 6.4 to 9.6 / 1.4 to 7.1 / 1.0
    to 14.9 ps: the isolated saff's offset is not the one in the TDC. Against the x = 0
    thresholds the decisions agree with a shift of -1.5 to +2.9 / -6.5 to -5.0 / -0.8 to
    +12.4 ps, so at tt the two errors cancel (no code differs) and at ss the TDC reads 5.0 to
    6.5 ps high (5 codes of 24 differ). (d) The decoder at the folds: a code that differs in one
    configuration only comes from the comparator that serves that code there (ss, x = -162 ps:
    q0 in configuration 0, q19 in 1); q1 (m 0, n 4) reads 0 below -260 ps in both decks, which
    costs the saturation flag in configurations 0 and 1 only. Open: run B's 10 to 17 ps low
    reading at ss (failure 84) is not reproduced here (fixed codes, no dither, open loop); a
    scratch deck at tt with the dither at x = 45.1 ps read e_q 10, 11, 12, 9 for dth 0 to 3,
    as the composed thresholds with their common offset predict. Fix: none yet in this
    failure; the thresholds should come from the decisions (bisection) rather than from an
    isolated saff's offset.

## Tried and not yet applied

Both changes below are recorded in main's history (merges e914b3c and 0e0ee02, whose trees are
main's own) and are not in main's netlists, because the benches that could show a regression
were not all run on them. The tap buffers were tried again with failure 90 and taken out.

88. **Tap buffers (the design review, DR-29): the taps' loading removed, not yet verified in
    every bench** (commits 4f59cea to 7a026d5). A buffer from each line tap to its comparators,
    the same two unstarved inverters on all 24 taps (12/4 um, then 24/4 um), with the 116 um
    tap wire on its output. Scratch decks of the whole TDC with ideal edges, one conversion a
    deck at steps of at most 1 ps, x = -90 / 0 / +90 ps: the fast taps' largest move 0.73 /
    0.61 / 0.88 ps at tt / ss / ff before (thresholds 0.026 / 0.027 / 0.053 LSB) and 0.05 / 0.03
    / 0.05 ps after (0.005 LSB or less). The DR-29 figure of 3.5 ps was mostly the 20 ps time
    step: six conversions in one deck at 20 ps steps read 3.40 ps at ss before and 3.54 after,
    and a second x = 0 conversion moves the taps up to 2.6 ps, so tap times at 20 ps steps
    carry about +-1.5 ps of numerical scatter. Design runs at 4f59cea (tdc, line): lsb_ps 14.82
    / 15.01 / 15.05, range_ps 474.3 / 480.4 / 481.6, line_reach 43.28 / 52.59 / 34.95 ps, all
    met; TDC power 2.74 / 3.03 / 3.81 mW; the slow line's largest fine step near 75 ps 0.74 ps
    at ff, over the plan's 0.6; transfer_errors 4 at tt (2 before). loop_b at ss (design run at
    a1c45b7): freq_step_err_pct 8.44 % against 28.22 % in the CI run at db9278c, its TDC
    reading +22.7, +32.3, +41.4, +50.2, +58.6 ps as +11.25, +30.00, +33.75, +52.50, +52.50 ps.
    Not run on it: loop (run A) at any corner, loop_b at tt and ff, the pll bench. With the
    retiming latches of failure 89 merged in as well (a scratch merge of the two), the transfer
    bench at ss read 1.25 LSB (0.89
    without either). Next: those runs, then main.
89. **Retiming latches from the slow line's end (the design review, DR-30): model_phase_step
    missed at ss** (commits fc7dccd to 59c3bd2). The 52 master-slave flops at the REF fall
    became static latches of 8 devices on the saffs' qb (whose NAND latches serve as
    masters), closed by a pulse made from the slow line's end: they close 1.93 / 2.28 / 1.67 ns
    after start at tt / ss / ff, q launched by 2.72 ns at ss, so decode and cancel get 7.28 ns
    with two cycles of latency. The saff regenerates with tau = 30.7 / 41.7 / 21.9 ps; the rate
    of unresolved decisions at 100 MHz is at most f_REF x 2 x 2 exp((t0 - T) / tau) ps / LSB,
    0.13 to 0.18 a second for the last tap's comparator and 6e-6 to 6e-4 near code 0. A TDC
    deck's time point cost 29 % less (86.6 against 121.8 ms, one scratch deck each); loop at
    tt took 34.8 min (48 in the CI run at db9278c) and met every row (lock_error 1.02 ps,
    correction 10.28 %, phase_step_err 6.40 %); loop_b at tt 8.67 % in 35.1 min. But loop at ss
    read phase_step_err_pct 52.21 % (1.80 % in the CI run): the transistor loop matched the CI
    run (lock_error 2.27 ps, correction 7.54 %, the RTL's codes in every cycle), while the
    model's fit found no TDC offset that reads all five conversions before the step as the run
    does, and moved +2.94 ps after the step against the transistors' +1.93. Cause not found.
    `make logic-timing` with the slow Liberty corner (sky130_fd_sc_hd__ss_100C_1v60, at da6fc02):
    the q paths 11.20 ns, slack -4.19 ns, and register to register 18.34 ns, slack -8.78 ns,
    so the mapped logic misses 10 ns at ss whatever the retime time, before any buffering or
    sizing. Next: the loop at ss with the old netlists and the latches side by side, and the
    logic's own timing at the slow corner.

92. **A third cycle of latency (the design review, DR-30): model_phase_step at ss misses on it**
    (branch pipe, 2c70278 to d49dc80, on the tap buffers' netlists of failure 90). The
    configuration's 32 bits are counted in four groups of eight and registered at the REF rise
    with the conversion's dither; code, error and cancel follow in the next cycle, the
    canceller's settings registered with their conversion; the sequencer's KN and G take five
    steps of three cycles; the model reads a cycle's e_obs and e_c two rises later, and the
    loop benches intend the codes with three cycles. `make logic-timing` at the slow corner
    (at 9734722): q to the counts 3.74 ns after the REF fall, slack +1.02 ns; the counts to e_c
    8.36 ns, +1.24 ns; 22 register pairs still miss, worst 19.45 ns (the filter's product and
    adders, -9.86 ns). Phase margin 68.6 to 65.7 degrees, bandwidth 1.11 to 1.19 MHz, by the
    filter's integers. `make rtl-equiv` identical over 179,717 cycles with a delayed compare;
    the logic bench 53 cases, the cell count 5998 (signoff sim rtl at 2b94cfb). Rebased on the
    11-device retiming flop (failure 93) and run on the loop benches (design runs, eight jobs on
    the machine): with cycle 0 at the fourth REF_CK edge the first running cycle took the deck's
    second conversion (failure 94); with cycle 0 at the fifth edge (at 3f432f1; the
    model figures recomputed on those runs' own fit files with loop_en set in the preload, which
    the bench had left clear, mended at 1b7a4d9) lock_error 2.16 / 2.79 ps at tt / ss,
    correction 8.58 / 9.46 %, miscounts 0, model_freq_step 5.38 / 1.36 %, and model_phase_step
    -19.6 / -28.8 %, a miss at ss. With three cycles the transistors' change from cycle 6 to the
    mean of cycles 8 to 10 is 2.97 ps at ss, against 4.89 ps with two (CI run at 083ce99), and
    the model's drift before the step, about 0.2 ps a cycle under the transistors' in both, is
    29 % of it (17 % with two). At ss the deck's conversions at edges 2 and 3 (29 and 39 ns in)
    read -10 and -9 LSB/4 where the model's read -6 and -4, so the deck's first running codes were
    125 against the model's 123 (at tt they agree): the deck's start has not settled there. With
    cycle 0 at the sixth edge (pipe at 38ab542, a trial): lock_error 1.42 / 3.06 ps, correction
    6.29 / 11.86 %, model_phase_step 15.73 / 20.29 % at tt / ss, model_freq_step 0.82 % at ss; the
    deck's conversion 39 ns in still read -9 LSB/4 at ss, where the settled ones read -4 to -6.
    ff was not run with the fifth or sixth edge. Not applied: model_phase_step, met with two cycles, would miss at
    ss; the deck's start and the model's drift before the step are the next causes to mend. Its
    own failure note on the branch is numbered 91. The branch was not
    recovered into main's history; the third cycle was rebuilt from this note (failure 96).

## The transfer's causes

90. **FB's slow edge and the whole-TDC decks' time step (the design review, DR-29)**
    (transfer bench; design runs at fcd289d and b93492d; CI run at 083ce99). (a) FB left the
    counters through a 4 / 2 um inverter with a ~140 ps edge (20-80 %), and the stop path ran
    9 / 13 / 4 ps slower than the start path after REF_CK's edge (88 / 104 / 76 ps rise at tt / ss / ff with the TDC's load, scratch decks at 74131ac; failure 87), an offset
    that cal_zero can't see. Fix: FB's stage is refbuf's squarer, 2.5 / 1 um then 7.5 / 3 um, on
    refbuf's 30 fF of wire (analog/counters.spice); the real edges' share of the transfer error
    fell from 0.65 / 0.77 / 0.23 LSB to 0.30 / 0.16 / 0.30 (transfer_edges_lsb, design runs at
    fcd289d, tap buffers in). (b) The whole-TDC decks' tap times were numerical: copies of the
    transfer bench's ideal-edge deck at tt (three conversions) put them up to 14 ps from those at
    2 ps steps at the bench's 200 ps largest step, and up to 8 ps at characterise's 20 ps, whose
    thresholds the model takes; with ngspice's trtol at 1 instead of 7 the 200 ps deck came within
    0.72 ps of the 2 ps one, as did a 5 ps deck (0.82 ps). The transfer bench's deck-to-deck
    figure (transfer_repeat_lsb, 0.31 to 0.41 LSB) and much of failure 87's split were this
    error. The loop deck's 6.25 ps steps came within 1.45 ps and are kept. Fix: trtol = 1 in
    every whole-TDC deck (tdc.WHOLE_TDC_OPTIONS), for 2.4 times the points; the transfer bench
    converts four inputs a corner, in 30 minutes at most. (c) The tap buffers of failure 88,
    with (a) and (b): their gain is the loading's, at most 0.05 LSB (failure 88), while loop and
    loop_b at ff ran past the bench's 75 minutes (CI's design run at b93492d, with one more job on
    the machine for 45 minutes), the TDC took 2.85 mW at tt, and the cold start failed from the
    bare lines' seeds; taken out again. (d) With the new FB stage the pll bench's dco_top deck at
    ff failed gmin and source stepping and ran past 10 minutes in ngspice's transient fallback:
    it now starts as the tune decks do (uic); the divider decks' first FB edge then came 8.7 ns
    in at ff, leaving two cycles of N = 31 where the judge wants three: they run nine FB edges.
    Figures (CI run at 083ce99): transfer_err_lsb 0.158 / 0.133 / 0.225 LSB at tt / ss / ff, met (deck to deck 0.06 / 0.08 / 0.02 LSB); model_freq_step at ss
    6.22 %, met (2.51 % at tt, 1.92 % at ff; the third recorded attempt; 4.71 % in CI's design run at b93492d with the tap
    buffers, 28.22 % in the CI run at db9278c).
91. **divsel counted FB's cycles by the clock edges between FB's edges** (divsel bench at ff,
    CI run at 083ce99): with FB's new output stage (failure 90) FB's delay from its clock edge
    lies within ~1 ps of a whole period at ff, and the count of ideal-clock edges between two FB
    rises flipped by one from cycle to cycle: 31 and 32 read as 30 and 33, 19 miscounts of 20
    while the FB rises lay 31.00 and 32.00 periods apart. Fix: a cycle's count is its length in
    clock periods, rounded, and a length more than a quarter period from a whole number is a
    miscount (divsel.fb_cycles, with tests of an edge on either side of a clock edge and of a
    half-period step). The same run's race decks recounted by it: 0 miscounts at tt, ss and ff; the bench at ff and
    tt read 0 (design runs at 034ef33).


## The retiming flop and the benches' time

93. **The loop benches near their stop, and the TDC's benches over their minutes** (CI run at
    083ce99: loop and loop_b at ff 69 and 70 minutes of the bench's 75, the tdc bench 13.6
    minutes at tt, transfer 15.8 / 15.1 / 16.8). The 52 static retiming flops, 22 devices each,
    were 39 % of a loop time point ("Tool notes: signoff, ngspice and the kit", on where a loop time point goes). Fix: retime is a
    true single-phase clock flop of 11 devices (analog/retime.spice). On a copy of CI's x = 0
    deck of the tdc bench at tt (083ce99), the whole TDC's taps and its word are unchanged (the
    last slow tap 1560.70 against 1560.73 ps) and the deck took 48.2 s against 67.5. In scratch
    decks of 53 copies on the retiming clock's driver and wire, at tt / ss / ff: clock to q
    0.24 / 0.30 / 0.19 ns; through both clock edges a held 0 rises by at most 17 / 19 / 24 mV
    and a held 1 falls by under 1 mV at q (inside the flop its node z sags to 0.85 to 0.95 V at
    every clock rise, and q moves up to 85 mV at ff, 125 C: the design review, DR-44); the flops and their driver take 0.18 / 0.17 / 0.20 mW against 0.52 / 0.54 /
    0.57 mW. The TDC takes 1.81 / 2.22 / 2.67 mW against 2.18 / 2.51 / 2.96 (tdc bench, design
    runs at 10cf679). Second, the whole-TDC trims: every trim deck is taps-only (44 s against a whole
    conversion's 56 s at tt), then one whole deck at the trimmed codes converts every input the
    bench asks for; the transfer bench takes its x = 0 thresholds from the last taps-only deck
    and runs no whole deck of its own there. The tdc bench took 571 / 252 / 269 s at tt / ss /
    ff, the same codes, lsb and the same one wrong reading at x = -200 ps as before; transfer
    765 / 699 / 845 s, transfer_err_lsb 0.158 / 0.128 / 0.217 LSB (design runs at 10cf679, eight
    jobs on the machine; the run at tt still had the whole deck, 56 s). In the CI run at fb4951c:
    loop 35.6 / 31.8 / 49.4 and loop_b 36.4 / 33.5 / 48.0 minutes at tt / ss / ff, the loop rows
    within 0.05 of that run's at tt and ss (lock_error 3.13 / 2.26 ps, model_phase_step 8.54 /
    17.13 %); tdc 9.3 / 4.5 / 4.9 minutes, transfer 8.2 / 7.9 / 9.1, pll 27.1 / 27.1 /
    29.8; `.ci/run` 81.5 minutes and 496.2 core-minutes against 105.1 and 642.0.
## The loop deck's start with three cycles of latency

94. **The loop deck's second conversion in the first running cycle** (loop benches on branch
    pipe with three cycles of latency, design runs at 2b94cfb). With cycle 0 at the fourth
    REF_CK edge after the logic's reset, the conversion at edge 1, 19.2 ns into the deck at ss,
    is in the pipeline when the loop starts. It read -217.5 ps (e_q -58) while FB came 8 ps
    early: FB's edge there followed a first pulse of the counters after the uic start by 2.8 ns,
    its low edge by 1.3 ns. With two cycles of latency only the integrator's first update took
    that conversion (about 0.4 fine code at ss; pending rtl-rq-held); with three the first
    running cycle's proportional path did, 30 fine codes for one cycle: lock_error 10.49 ps and
    model_phase_step 43.7 % at ss, model_freq_step 27.9 % at ss, lock_error 8.48 ps at tt. Fix
    (branch pipe, 3f432f1): cycle 0 is the fifth edge, loop_en written 2.5 ns after the third;
    the model's --start-rise 4 writes it as the deck does, with a test that the loop then runs
    from cycle 0 as at the fourth rise and that a loop started two cycles late is told apart.
    Lock error 2.16 / 2.79 ps at tt / ss after it (failure 92 for the rest).

## The TDC's two input edges

95. **REF_CK's edge carried the logic's clock, and the comments gave ~40 ps** (the design review,
    DR-42; scratch decks copying the transfer bench's REF and FB decks with each block's real
    load, at 74131ac and 77c0139). REF_CK fed the TDC's start input and the logic's clock; its
    rise was 88 / 104 / 76 ps (20-80 %) at tt / ss / ff with the TDC's load, slower than FB's
    81 / 96 / 69 ps, and the start path's extra delay is an offset that cal_zero can't see. The
    REF and FB routes were also counted twice, in refbuf or the counters and again in the TDC.
    Fix (analog/refbuf.spice, analog/counters.spice): the logic's clock takes its own 2 / 5 um
    stage from the squarer's first stage, so REF_CK carries only the TDC's start input and its
    150 um route (held in the TDC); the squarer 1.5 / 3.75 um then 4.5 / 11.25 um, FB's stage
    3.75 / 1.5 um then 6.6 / 2.4 um. Rises 57.0 / 66.6 / 50.0 ps (REF_CK) against 57.4 / 66.8 /
    49.6 ps (FB); falls 49.7 / 61.6 / 42.9 against 49.8 / 68.9 / 38.9 ps (FB's fall times
    nothing). refbuf 54.9 / 51.7 / 60.6 uW, duty 49.16 / 49.31 / 49.01 % (tdc bench's refbuf
    deck); lsb_ps 14.848, range_ps 475.14 and the TDC's 1.813 mW unchanged (design run tdc at
    77c0139, tt).

## The third cycle of latency, rebuilt

96. **q registered raw at the rise after its conversion left decode and cancel too little time**
    (the design review, DR-41; branch pipe3, rebuilt from failure 92, merged at dd214ae). With the
    52 bits, their configuration and dither registered raw at REF's rise, the decode and cancel
    took 12.98 ns from that register at ss, slack -3.25 ns (`make logic-timing` on the branch).
    Fix (rtl/tdc_count.sv): the configuration's 32 comparators are counted in four groups of eight
    in the half cycle after the REF fall, and the counts are registered at rise m + 1 with the
    dither; e_c at m + 2, fc at m + 3. With the retiming flop's clock to q at ss, 125 C on its
    driver (tools/retime_clk_q.py: 0.797 ns after the fall, input delay 5.80 ns): q to the counts
    4.205 ns after the fall, slack +0.541 ns; the counts to e_c 9.251 ns, +0.347 ns; register to
    register 26.173 ns, -16.615 ns (g_eff to the fractional accumulator through the room and hold
    lookahead, kept because without it 3014 div_sel cycles differ from the reference; 19.14 ns
    without it), left to the flow (`make logic-timing` at f514fc7). `make rtl-equiv` identical over
    179,716 cycles with the delayed compare; phase margin 65.7 degrees and 1.18 MHz by the
    filter's integers; the logic bench 57 cases, one listed miss (5964 cells; design run rtl at
    8404a85). The loop benches were not realigned with it, and CI's run of 8404a85 stopped on them
    (failure 97).


97. **The loop benches ran the three-cycle logic with two cycles' start and intent** (CI run of
    8404a85: loop and loop_b exited 1 at tt, every loop row without a value, the CI run red after
    36.9 minutes). The logic had moved to three cycles (failure 96) while the benches still
    started the loop at the fourth REF_CK edge, intended fine codes two cycles after their
    conversion and read e_obs as the conversion one edge before. Fix (benches/hatch/loop.py,
    branch loop-trim at 7d592fa, merged): cycle 0 at the fifth REF_CK edge, CTRL preloaded without
    loop_en and loop_en written 2.5 ns after the third edge, LATENCY 3 with the first update at
    cycle 2, e_obs at edge k read as conversion k - 2, the model run with --start-rise 4. An
    earlier branch of the same name, which also wrote OFFS from a trim deck and started dco_buf's
    inputs at settled means, was lost before it was merged and is not in main's history; its
    figures are not cited here.

## The cold start at ff

98. **Band search takes band 17 at ff, where the DCO can't reach 3.2 GHz** (the model's cold
    start on the fit of design run pll at ff, 8404a85: ready in cycle 6851, coldstart_us 68.56
    against the row's 30). After refbuf took the logic's clock stage (failure 95), REF_CK rises
    6149.8 ps after the source's zero crossing at ff, against 6089.4 before, and the restart's
    release reaches the prescaler 57 ps after its edge, outside the 250 to 550 ps in which band
    search holds (failure 59). After the restart at band 16 (3.184 GHz, FB slipping +50 ps a
    cycle) the first FB came 216 ps early, and the search read the band as fast twice, stepping
    to band 24 and ending in 17 (3.1725 GHz at fc 109). LOCK1 ran out unlocked and the sequence
    went on: the delay calibration ran on an unlocked loop and left ds, df at 196, 135 against
    the transistor trim's 355, 338, and LOCK2 walked the fine code to the band's edge twice, band
    17 to 16 to 15, before lock. spe_ps read 2.87 ps after it. Not mended here: the restart
    released in the analog with the logic's real delays, and a band search that holds for any
    restart delay, are the restart's own work (the design review, DR-31, DR-38); pending
    `hatch:spec:coldstart`.

## The jitter's sources (the design review, DR-43)

99. **The dither's step error was a clipped figure against the mean step** (pll bench at
    8404a85: "0.000 ps at every corner"). Its share entered the jitter as
    sqrt(max(q^2 - q_even^2, 0)) against even steps of the measured mean step, so steps quantising
    better than even ones read zero, and an uneven mean was never seen. Fix
    (benches/hatch/tdcnoise.py, pllrows.py): the steps are held against k LSB / 4 of the TDC under
    test and printed signed (dither_err_1/2/3_ps), and the share is sign(q - q_even) sqrt(|q^2 -
    q_even^2|) against LSB / 4 steps: -0.230 / -0.506 / -0.115 ps at tt / ss / ff, step errors
    -0.30 / -0.32 / +0.58 ps at tt (design runs pll at 48c2d9c). The model took the four measured
    delays already.

100. **The dividers' noise path left out two of FB's three inverters** (pll bench at 8404a85: 201
    fs at tt). DIV_PATH was a hand list from q4 straight to fb, written before FB's output stage
    grew to three inverters (failure 95). Fix (benches/hatch/tdcnoise.py): each edge's path is read
    from the netlist under test, the one shortest chain of stages between named nodes, failing
    where there is none or two; the clock output's path read so is the old list. Dividers'
    jitter 213.4 / 275.6 / 254.7 fs at tt / ss / ff against 201.3 / 259.9 / 239.8 by the old path
    (design runs pll at 48c2d9c).

## The transfer judged on decisions

101. **Comparator q0 never reads 1 with real edges** (transfer bench on the whole TDC's decisions,
    design runs at 007522e: 1.905 / 1.990 / 1.564 LSB at tt / ss / ff, the row's limit 0.25).
    q0 compares slow tap 0 with fast tap 3; in ten conversions placed near the thresholds it never
    read 1, and the shift that minimises the worst misplacement (-25.2 / -28.3 / -23.5 ps) sits
    between q0 (-53.5 ps at tt) and the other 51 (+3.1 ps at most), so 23 to 28 comparators read
    over 0.25 LSB. Cause, not yet confirmed by a fix: slow tap 0 is the line's unstarved input
    buffer, its edge 26 ps (20-80 %) against 66 to 97 ps on the starved taps, and the saff's
    input pair takes ck's and d's gate voltages, so a fast ck edge shifts q0's threshold. Open: the
    input buffer's edge matched to the cells' (both lines, so the tap 0s stay equal), then the
    transfer, tdc, pll and loop benches again. The thresholds composed from tap times, which the
    row held before, read 0.158 / 0.128 / 0.217 LSB (CI run at fb4951c) and hid it. Pending
    `hatch:spec:tdc_transfer`.


## The loop benches on three cycles

102. **model_freq_step misses at tt on the three-cycle loop** (CI run at 0ae9943, loop_b at tt:
    21.58 % against 20; 2.09 % at ss). Run B's DCO has moved +232 ppm of its 1000 ppm step by
    cycle 10, against a faster move with two cycles, so the judged change (cycle 3 to the mean of
    cycles 8 to 10) is small; at cycle 8 the model's fine code is two below the transistors'
    (3.200051 against 3.200298 GHz), and one code is 34 ppm. The benches leave OFFS at 0, so the
    conversions before the step read -4 to -6 LSB/4 and the model's thresholds take an offset fit
    (+18.25 ps) in that region only. Open: the OFFS trim and a start at the trimmed lock point
    (pending loop-offs-trim), then a window that the three-cycle response reaches. Runs of the row on
    three cycles: branch pipe (failure 92: 5.38 % at tt, cycle 0 at the fifth edge) and this one.

## The TDC's input buffer

103. **Slow tap 0's fast edge set q0's threshold** (transfer bench; failure 101's cause, confirmed
    and mended on branch q0-edge, merged at f2db39d). The line's unstarved input buffer drove slow
    tap 0 with a 26 ps edge (20-80 %) against 96 ps on the starved taps at tt, and the saff
    compares ck's and d's gate voltages, so its offset follows ck's edge: -26 / +14 ps for ck
    edges of 26 / 96 ps with linear ramps on one saff; the taps replayed from the whole TDC's deck
    gave -41 ps on slow tap 0 against fast tap 3 and +13 ps on slow tap 5 against fast tap 5. A
    weaker fixed buffer can't follow the starved taps, whose edges are 71 / 96 / 127 ps at ss / tt
    / ff, slowest at ff. Fix (analog/vdl_line.spice, analog/tdc.spice): the buffer's second
    inverter is a cell's starved stage, and both lines' buffers take the slow line's PMOS bias, so
    the two tap 0s stay equal whatever the fast code; slow tap 0 rises in 70 / 95 / 125 ps against
    tap 5's 72 / 98 / 128. tdc_transfer 0.019 / 0 / 0 LSB at tt / ss / ff (design runs at
    1852bb2, 1.905 at tt before); lsb_ps 15.11 / 14.90 / 14.86, range_ps 483 / 477 / 476,
    line_reach 52.8 / 63.2 / 43.0 ps, the transfer decks' time points unchanged (7,551 against
    7,566 at tt).

## The step response on three cycles

104. **loop_correction missed once the loop started at its trimmed lock point** (loop benches at
    323c216, the trim merged: 4.70 / 3.69 / 2.73 % at tt / ss / ff against 5). With three cycles
    of latency the conversion at cycle 6 sets fc at rise 9, so only cycle 10 moves the error, by
    alpha of the step: 4.98 % with alpha = 204/4096, under the row before any quantisation. The
    untrimmed start of the CI run at 0ae9943 (6.83 / 7.46 / 6.98 %) had the loop pulling toward its
    untrimmed point in the step's direction. The locked loop's own motion (the TDC's quantisation
    through alpha G, a code or two a cycle, ~0.35 ps a code) moves the figure by about 1 %.
    Tried and not applied (branch alpha16, recorded in main): alpha = 1/16, rho = 1/1024 by single
    shifts, 6.80 / 4.69 / 3.83 % (design runs at be381db): the motion grows with alpha as the
    correction does. Fix (branch gear, merged at 697a18f): pi_filter adds 1/16 G e to fc while
    |e_c| >= 3 LSB, an error the locked loop never reads: 11.67 / 9.45 / 9.06 %, the logic bench's
    10 LSB step undershooting 0.85 LSB against 1.6, jitter and spur unchanged (1.246 / 1.277 / 1.074
    ps, -58.24 / -56.03 / -55.11 dBc), coldstart 28.84 / 27.84 / 35.07 us (27.84 / 27.84 / 69.09
    without it; design runs loop, loop_b and pll at eb2fde9).

105. **model_phase_step misses at ff: one conversion read apart** (loop at eb2fde9: 16.30 / 1.60
    / 28.33 % at tt / ss / ff against 20). The judged change runs from cycle 6 to the mean of
    cycles 8 to 10, and with three cycles only cycle 10 carries the response, the correction from
    conversion 6; model and transistors agree within 0.08 ps to cycle 9 and part by 1.26 ps at
    cycle 10: the transistor TDC read conversion 6 (t_FB - t_REF = -58.32 ps, 62.7 ps from the run's
    lock point) as -19 LSB/4 (-71.25 ps) and the model as -15 (-56.25 ps), a whole LSB apart,
    one comparator's decision; the model's fine code at cycle 9 is 155 against 159 (the model rerun
    on the run's fit_run_a.fit).
    At tt the model's cycle 6 sits 0.58 ps off the transistors' after one fine code apart at cycle
    4. Recorded attempts on three cycles: the trimmed start (323c216: 33.80 / 8.27 / 64.51 %),
    alpha = 1/16 (be381db: 24.25 / 4.16 / 41.67 %) and the gear (eb2fde9, above). The row waits on
    a model whose TDC reads each conversion as the transistors' do at -60 ps, as well as near zero
    where its offset is fitted. Pending `hatch:spec:model_phase_step`. model_freq_step, failure
    102's row, reads 3.93 / 17.33 / 19.43 % at tt / ss / ff on the gear (met; 3.93 / 18.58 /
    19.43 % at 323c216 before it).
    Mended by failure 114 (16.25 / 0.31 / 5.07 %, design runs loop at f601f1f).

## The delay line drawn

106. **The extracted line misses line_reach at ss** (line bench on `signoff extract`'s netlist of the
    drawn line, branch vdl-layout at aa325d3: 61.63 / 74.36 / 49.50 ps at tt / ss / ff against 67.5;
    52.80 / 63.20 ps at tt / ss on the schematic). The layout (layout/vdl_line.tcl: twelve arrayed
    27 um cells, the buffer, the mirror and the DAC in four rows) is DRC clean in both decks and
    matches the schematic, every tap with the same 8.4 fF; but each cell's internal node a (7.2
    fF), n1 (7.3) and p2 (18.3) and its tap carry wire that the schematic has not, and both timed
    edges are starved, so each fF costs ~1 ps at ss: the extracted netlist with the a nodes' wire
    removed reads 66.85 ps, with the taps' removed 67.27. Tried: drain and source metal split on
    the starving pair, the pull-down and the output pair, the starving NMOS beside the pull-down
    (75.74 to 74.36 ps). Open: the extracted loads in the schematic and the cell resized for them,
    or less wire on a. Pending `vdl_line:spec:line_reach`, `vdl_line-layout`.
    Fixed by failure 109's cell (e7b4ba6): 51.96 / 62.75 / 41.96 ps extracted at tt / ss / ff
    (line bench, design runs).
107. **A halved bias diode: line_reach met, the lines' calibration lost** (a27961c, a4e5ccf). The
    mirror's NMOS diode 1.2 um (40x the DAC current to the starving NMOS) and its PMOS diode 4 um
    (60x to the starving PMOS) made the fastest code 50.82 / 63.97 / 39.22 ps extracted. But the
    cells' floor stayed where the devices put it: the fast line's fastest code at ss was 58.9 ps,
    so 60 ps lay 1.8 % above it at 0.02 ps a code (df = 153, 310 of 431 units), and the lines'
    currents at ss against tt grew to 1.58 (slow) and 2.72 (fast) times, against 1.28 and 1.49 on
    the schematic. The model's cold start ended in HOLD with cal_fail at tt, ss and ff (pll bench,
    design runs): the delay calibration's search from the seeds reaches about 1.6 times a line's
    current. The transfer bench read 0.2512 LSB at ff (q4 read 0 at x = -218 ps, 7.34 ps beyond
    its composed threshold). Fix: failure 109's cell, the mirror back at 2.4 / 6 um.
108. **Magic's fingers as instances: 4.9 GB a deck** (a27961c). signoff extract writes each finger
    of a multi-finger transistor as its own instance: 739 in the line against the schematic's 92
    devices, and the kit's device subcircuits take ~0.8 MB an instance in ngspice, so the tdc and
    transfer benches' eight-line search decks took 4.9 GB each and six side by side were killed
    for memory. Fix: tools/merge_fingers.py merges fingers that share gate, bulk, model, length
    and their two nets into one device (w summed, nf their count, each net's junction area and
    perimeter summed on its side) and both configurations simulate that netlist through their
    extracted key; line_reach moved by 0.3 % (64.31 to 63.97 ps at ss).
109. **The falling edge caught again** (bc4c30f). The cell 1.5 times wider (starving pair 72 /
    180 um, pull-down 14.4 um, output PMOS 36 um, the mirror at 2.4 / 6 um) read 50.23 / 60.64 /
    40.59 ps extracted and spread the lines' currents as the schematic did (ss / tt 1.32 and
    1.42 in the line bench), but the transfer bench's runs of conversions failed at tt and ss:
    slow tap 10 and fast tap 11 never rose in the decide deck, the old failure of the 1 um reset
    PMOS (node a's reset too slow, so the next rising edge caught the falling one). Fix: the reset
    PMOS and the output's LVT NMOS 3 um (e7b4ba6): 51.96 / 62.75 / 41.96 ps. Their load narrowed
    the fast line's margin again: at ss it calibrates to df = 70, 60.0 ps, 2.5 % above its fastest
    code (58.5 ps), at 1.66 times its tt current (df = 245); the cold start still calibrates at
    tt, ss and ff (pll bench at 2846dbc, the CI run at d9ec247), but with little room.
112. **model_freq_step misses at ss and ff on the extracted line** (loop_b at e7b4ba6: 13.11 / 28.72 %
    at tt / ss, and 38.06 % at ff in the CI run at d9ec247, against 20; 3.93 / 17.33 / 19.43 % on the
    schematic line at eb2fde9). Run B at ss: the
    conversions before the step (x = t_FB - t_REF = -10.4 to -10.2 ps) read -6, -4, -5 LSB/4 and
    the model's thresholds take an offset fit there (+13.25 ps, the middle of a 7.5 ps window);
    after the step the transistor TDC read x = -3.70, +6.18, +15.75, +25.51, +35.04 ps as -3,
    -5, 0, +1, +6 LSB/4, the one at +6.18 ps as low as the lock point's, while the model read it
    a whole LSB higher, so its fine code ran ahead from cycle 7 (3.200276 against 3.200070 GHz)
    and the judged change came out 28.72 % apart. At tt the readings bunch too (-1, 0, +1 over
    +8.40 to +27.66 ps, then +6 at +37.13). The transfer bench's ten placed inputs agree with the
    composed thresholds within 0.10 LSB at ss, so the loop's sequence of conversions (the dither's
    and the configurations' order, the DCO's edges) is the next place to look. Pending
    `hatch:spec:model_freq_step`.
    Mended by failure 114 (15.69 / 3.96 / 15.19 %, design runs loop_b at f601f1f).

## The TDC's mismatch run and the comparator's memory (tried, not applied)

Both branches below are recorded in main's history (merged with their trees left out) and are
not in main's benches or netlists.

110. **The INL stage: built, not held to the TDC's decisions** (branch tdc-inl, 20db6f8, on the
    halved-diode line of failure 107). A mismatch sample calibrates its own whole TDC (one tap
    transient a step, every comparator loading the taps), bisects the 52 comparators' offsets
    with independent ramp pairs in four decks, composes each configuration's thresholds and
    takes the worst deviation after a least-squares offset, the gain being the sample's own
    tauS - tauF. The decks keep one mismatch draw order (ngspice draws per instance in deck order:
    the comparators first, checked by their input devices' delvto in every deck). Samples read
    0.641 to 0.985 LSB at tt and ff (5 and 4 samples), 1.113 at ss (one sample, recomputed); but
    the one full sweep at tt (53 whole-TDC conversions, sample 1) disagrees with its composed
    thresholds by up to 6.44 ps (0.43 LSB) after the best common shift, with a trend along the
    slow line (+12 ps at tap 0, -4 ps at tap 11), cause open; tt sample 5 stops on comparator
    q28, whose decisions are not monotonic in the lag; the comparators' offset sigma is 4.4 to
    6.8 ps a sample against the plan's 2.5 ps; and a sample takes 3 to 8 minutes on one core
    against 2 (the calibration's whole-TDC steps), so 60 samples would take 3 to 5 core-hours
    against CI's 60 core-minutes. Referring INL to code 0's own threshold let one comparator
    (q16) move every code (1.57 LSB at ss) before the least-squares offset. Not applied: the
    figure is not validated and its cost is over the plan's; pending `hatch:spec:tdc_inl`.
111. **The comparator's latch remembers its last decision** (branch line-b, 9fc1c9d, on the same
    line). On the halved-diode line tdc_transfer read 0.2512 LSB at ff: q4, the one comparator
    judged after an opposite decision, read 0 at x = -218 ps, 7.34 ps beyond its threshold. The
    saff's NAND latch sits on sb and rb and still holds the last decision when the next
    evaluation starts: a lone saff's flip point moves 6 / 12 / 6 ps toward its last decision at
    tt / ss / ff (two conversions, 0.5 ps steps). Two minimum inverters on sb and rb and a NOR
    latch remove it (12 to 14 ps both ways; the bench's common offset 10 ps in place of 14),
    and the transfer read 0 / 0.144 / 0 LSB at tt / ss / ff with it. Not applied: the line of
    failure 109 reads 0 / 0 / 0 LSB with the NAND latch (transfer at e7b4ba6), and the pll and
    loop benches were not run on the new comparator. The same memory may be failure 87's gap
    between the lone saff's offset and the TDC's (not checked).

## The dividers behind dco_buf at ss, 1.71 V, -40 C

113. **The prescaler divides by 5 behind dco_buf at ss, 1.71 V, -40 C** (the crossings' divbuf
    bench at 7a6fad2, dco_buf from a sine of the tank's swing: 8 of 8 FB cycles 35 DCO periods
    long at 3.20 GHz, none wrong at 3.10 GHz; the bench driven by the transistor tank at 3c3dac4,
    run on a scratch copy with the old dco_buf: 9 of 9 at 3.2012 GHz, none at 3.1013 GHz). Cause: ckd rose in 62 ps 20-80 % (fell in 37,
    duty 46 %): dco_buf's 1 / 2 um input inverter, fed ~0.59 V a side through the coupling
    capacitor, gave its 2 / 4 um stage a slow, partial swing, and the TSPC flops, at their
    limit cold and slow, need the clock's edges under ~35 ps there (from an ideal source 25 ps
    edges counted right at 3.4 GHz at 45 to 50 % duty, 40 ps edges missed 3.3 GHz). Stages 2
    and 3 alone widened (up to 6 / 16 um) counted 3.20 GHz at 54 to 56 % duty but missed 3.30,
    and two of them missed 3.20 with 37 to 42 ps rises at 57 to 59 % duty. The divsel bench
    drives the dividers from an ideal 31 ps clock, and the pll bench's div_margin runs dco_buf
    only at tt, ss and ff (125 C). Fix: both of dco_buf's buffers 2 / 4, 4 / 8, 8 / 20 um (tank
    load ~6 fF a node by .ac at tt, ~3 before); ckd rises in 30.8 ps and falls in 24.6 at 50.3 %
    duty at ss, 1.71 V, -40 C, and every FB cycle counts right behind the tank at 3.10 and 3.20
    GHz at tt, ss, ff and the four crossings (design runs divbuf at 3c3dac4; 3.35 GHz counted
    right cold in a scratch deck from a sine, without ckh's load). The faster ckh put a pair of clkout's copy-B edges astride
    the bench's 5 ns start at ff: the copy check now reads ob's falls before the start too.
    The buffers moved FB's delay after the tank's crossing (35.7 / 169.8 / 246.4 ps at tt / ss /
    ff, pll bench) and the rows that hang on it (design runs at af51915): coldstart at ff met
    (27.84 us; the restart's delay moved with it), model_freq_step 2.05 / 31.88 / 20.56 %, and
    model_phase_step 21.22 % at tt (16.76 before): the model read conversion 6 at -70.06 ps as
    -19 LSB/4 and reads -23, the transistors' reading, from -70.10 ps, so the conversion lies on
    one of its thresholds (failure 105's cause; mended by failure 114).

## The model's TDC against the transistor loop

114. **The model's TDC left out the comparators' memory and the dither's real steps**
    (model_phase_step 21.22 / 19.53 / 27.45 % and model_freq_step 2.05 / 31.88 / 20.56 % at tt /
    ss / ff, design runs at af51915). Four faults of the loop benches' fit, each shown on the
    runs' own folders:
    the model took the plan's dither steps, 3.77 / 7.53 / 11.30 ps at tt, where the trim deck's
    real conversions move the 52 thresholds by 3.29 / 6.40 / 10.63 ps (4.10 / 7.92 / 12.92 at
    ss, 2.99 / 5.61 / 9.12 at ff); the saff's latch holds its last decision (failure 111), so
    one common offset read every conversion before the step at no offset at ss and ff (the best
    within 1.75 and 1.25 ps); the tune's KDCO came from fc = 127 to 64 (114.1 kHz a code at tt)
    where the step moves fc from 143 to 165 (110.8 over the lock code +- 32); and the model's FB
    kept the settled divider delay from cycle 0, whose own FB came 0.26 ps sooner after its DCO
    edge at tt, so every cycle after it sat 0.2 to 0.35 ps early. With the conversion after
    the step read right and the tune's KDCO, tt read +21.63 % (the model rerun on the run's folder).
    Tried: the dither from taps-only decks, each at its own dth from the operating point (3.48 /
    7.30 / 11.81 ps at tt: the dither's switched caps start settled there, and the loop switches
    them 5 ns before each start edge); the memory of a lone saff with the taps' ramps, two
    decisions 10 ns apart at 1 ps steps (3.0 / 5.0 / 1.0 ps at tt / ss / ff; the TDC's own
    decisions need 5 ps or more at ss, as the saff's taps are driven by the line's cells, not
    ideal sources; 2.6 minutes a corner). At tt a real-edge probe of the whole TDC put the
    comparator that decides conversion 6 (q6 at dth = 3, after a 0) between -70.6 and -69.8 ps,
    where the loop read it at -69.85 ps: only a fit of the loop's own decisions reads it.
    Fix (f601f1f): the dither's four delays from the trim deck's real conversions; the
    thresholds' offset and the comparators' memory (each threshold memory / 2 up after a 1,
    down after a 0; `cmp_memory_ps`) fitted together on the run's conversions before the step
    and the trim deck's four real conversions in each configuration, the least memory whose
    offset window is the widest (0 / 8 / 4 ps at tt / ss / ff); the model's KDCO from two tune
    decks at the lock code +- 32 (NORM keeps the tune's); cycle 0's phase from its DCO edge.
    model_phase_step 16.25 / 0.31 / 5.07 %, model_freq_step 15.69 / 3.96 / 15.19 % (design runs
    loop and loop_b at f601f1f); the transistor runs' rows unchanged. The pll bench's model
    (spur, jitter, coldstart, mode switch) is not fitted this way and keeps no memory.

## The mode switch across 31.5 after a cold start

115. **A switch after a cold start jumped N when the wanted ratio crossed 31.5** (the logic
    bench's `switch_across_half_in` and `_out` at f7b89cf: cold start to ready at N = 32, then
    31 + 1/64 for 5000 cycles and back; 34 and 104 cycles in a row beyond 12 LSB, the DCO at
    3.3028 GHz on the way back). Cause: while the sequencer owns the loop, frac_acc takes its
    nsel, which follows the wanted ratio's side of 31.5 (r0_hi); with the accumulator idle its
    running ratio was {nsel, 0}, so it moved from 64 to 0 in one cycle and the ramp started
    from the wrong end. Fix: with the loop running and the sequencer's nsel (follow = 0), the
    idle accumulator's integer side is n_run, the one the ramp last reached; the registers' nsel
    is still taken at once (follow = 1). Tried first: n_run for both, which turned the stop
    write (CTRL = 0: nsel and loop_en at once) into a ramp step, since nsel reaches the loop two
    cycles before loop_en: four other cases of the bench failed. The sequencer's wanted ratio
    now takes nsel through the synchroniser with seq_en, and its hand-back (own_r) falls with
    seq_en, so a write that clears seq_en and changes nsel starts no step. Both cases pass, 0
    cycles beyond 12 LSB, the DCO 3.1013 to 3.2000 GHz. `tests/rtl/equiv.py` (+nodelay)
    against f7b89cf without the sequencer: identical over 179,717 cycles. With it (+seq), against
    a scratch commit of the fix with follow = 1 everywhere, and the episodes counted by a scratch
    copy of tb_equiv: every differing episode (50 of 200 at seed 1, 73 at seed 3) follows a jump
    of that reference's ratio (the bench's frac_en toggles during start-up).

## The restart's first count at N = 31

116. **A cold start to any ratio below 31.5 failed** (row coldstart_low at b7fe9a9, on the pll
    bench's fits of the CI run at 586678d: 7 / 6 / 1 of 8 runs missed at tt / ss / ff; band
    search ended in band 14 or 10 at tt where 15 or 16 is right, in 7, 4 or 3 at ss where 8 or 9
    is, with cal_fail). Cause: the counters' restart held mc = not div_sel, so the prescaler
    started in 3 + mc periods and the first FB came 30 DCO periods after the release was seen at
    either N: ~300 ps later against REF at N = 31, where band search's first conversions read an
    end code as a slow DCO (DR-38). Fix (3e91b82): the restart holds mc low, so the first FB comes
    29 + div_sel periods after that edge (failure 117 for how: the tristate's input tied high, the
    prescaler's flop r3 and aoi kept). The divsel bench now
    runs N = 31 at 3.1 GHz: its first FB lands -130 / -21 / -205 ps from the REF edge (N = 32:
    -64 / +44 / -139 ps; four release phases each, whose grids differ by up to an eighth of a
    period), 0 miscounts, top frequency 4.73 / 3.80 / 6.05 GHz; at ff N = 31's mean lies beyond
    half a DCO period, as the eight copies at 3.2 GHz did before (-0.51). coldstart_low 0 / 0 / 0;
    coldstart 27.84 / 28.22 / 27.84 us, spe 2.37 / 0.94 / 1.40 ps, spur -57.32 dBc at ss,
    mode_switch and div_margin unchanged (design runs divsel and pll at 3e91b82); div_count_buf 0
    at the four crossings (design runs divbuf at aabd577). The model's restart_delay_ps moved by
    -12 to -13 ps (the least path now over both N's copies).

117. **The loop benches' model rows moved with the dividers' restart** (CI run at 86221c6, red:
    model_phase_step 20.46 / 1.77 / 32.55 % at tt / ss / ff against 16.25 / 0.31 / 5.07,
    model_freq_step 16.06 / 2.22 / 19.80 %; at ff loop_lock 3.04 ps, spe_loop 2.89 ps, correction
    6.57 % against 1.70, 1.10 and 9.86). The change of failure 116 had also taken out the
    prescaler's flop r3 and aoi (inert with mc low) and held mc low with one nfet. Putting r3
    and the aoi back (design runs loop and loop_b at tt and ff on that tree): tt 4.11 % and
    15.73 %, correction 11.07 %; ff model_phase_step 44.91 %. So the 0.3 fF that one nfet takes
    off mc, where the tristate had two drains, moves the ff figure from 5 to 45 %: the model's
    agreement rests on conversions that sit at their thresholds (failure 105), and a change of a
    fraction of a picosecond in FB's path turns them. Fix: the tristate stays with its input
    tied high and r3 with it, so at N = 32 the dividers are the circuit the loop benches were
    fitted on. CI run at c7323c6: model_phase_step 16.27 / 0.65 / 0.83 %, model_freq_step 15.73 /
    3.93 / 15.47 %, loop_lock 9.01 / 10.92 / 1.59 ps, spe_loop 8.35 / 10.44 / 1.00 ps, correction
    7.47 / 12.06 / 9.66 %; coldstart_low 0 / 0 / 0, coldstart 27.84 / 28.30 / 27.84 us, spe 1.99 /
    1.63 / 2.36 ps; the first FB after a restart as in failure 116. The model rows' sensitivity to
    the dividers' loads is a finding of its own (pending model-rows-loads).

## The delay calibration's reach over supply and temperature

118. **The delay calibration failed at ff, 1.89 V, 125 C** (row cal_lsb of the crossings, the pll
    bench at 3ab4cfb at corner ff_hv_hot: the model's cold start from the documented seeds ends
    in HOLD with cal_fail, the TDC at the seeds 333 / 245, LSB 8.20 ps and range 262.3 ps on the
    whole transistor TDC). Cause: one search pass steps each line's current by 1/4 .. 1/512 of
    itself, so it reaches 0.58 to 1.59 times the current it starts from, while the lines need
    about 0.36 times the seeds' current there and 1.32 / 1.65 times at ss, 1.71 V, 125 C; a pass
    whose slow-line signs were all alike ended the calibration in cal_fail. Fix: such a pass runs
    again from where it ended, up to three passes (0.20 to 4.0 times the seeds' current),
    5.76 us a pass; fail only after the third. At ff_hv_hot the cold start now ends at 467 / 446,
    LSB 14.68 ps, range 469.8 ps (make crossings at 1f29c8b); cal_lsb and cal_range are met at
    eight of the twelve crossings. At the specification's corners no second pass
    runs: the model's cold start on the pll fits of the CI run at c7323c6 ends at the same codes
    with the same coldstart (27.836 / 28.296 / 27.836 us, scratch runs). The logic bench's case
    cal_delays_reach_corners (kc 0.52, mf 1.18 and kc 1.084, mf 1.111) failed with one pass
    (cal_fail, LSB 4.53 ps) and passes (LSB 14.41 and 14.58 ps). Tried and left out: line tables
    with fine codes 0, 16 .. 96, 127 in every range for the model (below): the one deck of 62
    loaded lines ran past 8 CPU-minutes at ff against 0.5 to 0.9 for 31 (scratch runs on the
    crossings' fits). Still open: the fast line can't reach 60 ps at 1.71 V, -40 C (67.51 ps at
    ss, 61.67 ps at tt: the delay calibration fails there and the TDC keeps its seeds, so the
    cold start never reaches ready; the pll bench stops before its fit); at ff, 1.71 V, 125 C
    and ff, 1.89 V, -40 C cal_lsb reads 13.41 and 13.31 ps, since the model interpolates the
    line tables linearly between fine codes 0, 64 and 127 of a range where the delay is convex
    (code 401 at ff reads ~2 ps slow) and its calibration ends where it believes the LSB is
    15 ps; where a second pass runs (tt, ss and ff at 1.89 V, 125 C; ff at 1.71 V, -40 C)
    coldstart reads 34.06, 35.64, 36.03 and 34.60 us against 30.

## KN's measurement and band steps

119. **A band step inside STEP entered KN** (ff, 1.89 V, 125 C with the bias generator still
    settling after bias_en: band search ended a band low, the integer lock sat high in the fine
    range, and a band-edge fine code stepped cb within STEP's 200 cycles). Cause: seq takes KN as
    the integrator's change I - I_a over STEP, and nothing voided it when a band step (the ratio
    step's lack of room, or 8 cycles at a band-edge fine code) moved I by BSTEP and cb by one in
    that window, so a band's worth of fine codes entered KN and NORM, and every fc step of the
    next mode switch's ramp. The model's cold start begins with the bias settled, so no model row
    saw it. Shown on the logic bench (cases at 62e3d9f, logic at 3aa2167): a plant DCO 7 MHz
    slow through band search gave KN 94.72 and 89.50 fine codes against 12.02, and the switch to
    31 + 33/64 reached 2.9315 GHz at cb 31, with 167 cycles in a row beyond 12 LSB on the way in
    and 386 on the way back. Fix: a band step in STEP returns the sequencer to the integer lock
    at R0 in the new band, and STEP runs again, up to three times (about 5 us each). After: KN
    12.18 and 12.15, ready at 34.49 and 35.75 us; the switch 0 cycles beyond 12 LSB, DCO 3.1514
    to 3.2002 GHz (design run rtl at 4a67845). At the specification's corners no band step falls
    in STEP: the pll bench at tt / ss / ff reads coldstart 27.836 / 28.296 / 27.836 us, and spe,
    coldstart_low, mode_switch and spur as in the CI run at c7323c6 (design runs pll at 4a67845).

120. **A fourth band step in STEP still entered KN.** Cause: after failure 119's fix the fourth
    window's measurement stood whatever fell in it. Shown on the logic bench (case
    ``kn_four_band_steps`` at 5854261, logic at f414ad7): a plant DCO that moves one band in each
    integer lock, so that every ratio step lacks room, gave KN 94.82. Tried (5a8916d): moving
    I_a with the integrator by BSTEP in the fourth window; KN 12.785 on the bench, whose BSTEP
    matches its band, but BSTEP is the register's value, 29 codes short of a band at tt
    (pending bstep-measured), so on the transistors its error would enter KN. Fix (9a80610): a
    band step in the fourth window voids it too; its 200 cycles run again for the loop to settle,
    and KN and NORM stay the registers'. After: the registers' KN and G in use (11.000 and 33.75,
    written 8.5 % below the plant's), and the switch to 31 + 33/64 and back 0 cycles beyond
    12 LSB, DCO 3.1513 to 3.2001 GHz, where the logic at f414ad7 had 182 and 153 cycles and
    2.9731 GHz (design run rtl at 9a80610). The pll bench at tt / ss / ff reads coldstart,
    coldstart_low, spe, mode_switch and spur as at 4a67845 (design runs pll at 9a80610).
