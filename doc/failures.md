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
11. **q to fc in half a REF cycle does not close (open).** A rough Yosys and OpenSTA check
    (ideal clocks, no buffering or sizing; not the project's flow) misses by about 24 ns at
    ss and 10 ns at tt; counting 32 comparators alone takes ~5.5 ns at ss. To be settled with
    the flow: a register after the decoder (two cycles of latency: 14.7 % phase-step
    undershoot against 14.1 % in a linear model) is the likely fix.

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
17. **Fine step above the 130 kHz budget (open):** 133.5 kHz at tt, 142.9 kHz at ff at 3.2 GHz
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
36. **At ss and ff the loop deck's DCO is off the tuned frequency (open).** The tune decks, at
    fixed codes from their operating point, put the DCO within 33 ppm of 3.2 GHz, but pass 1
    of the loop deck (uic start) shows feedback periods of 10.0149 ns at ss and 9.9882 ns at ff
    after 40 ns (1,500 and 1,200 ppm), against 10.0004 ns at tt. At ss run A then reads 34.3 ps
    of lock error (CI run; the row judges tt only). Not found yet: the bias's settling from
    its initial condition at those corners is the first suspect.
37. **At ff the loop bench ran past signoff's 60-minute limit (open)** in the CI run: run A takes
    more time points there (pass 1: 12,510 against 8,551 at tt for the same 42 ns). No row reads
    the loop bench at ff yet (the model rows are pending); the next issue's run B doubles the
    bench, so its time is the first thing to cut (fewer tune decks, a shorter start).
