# hatch-vernier review table

Each finding of the design review (the plan's review, DR-n) and of the second review of the
plan (SR-n, filed as an issue), with the test or run that covers it and its latest result.
"Later" names the part of the specification that is not built yet; those parts stand in
`signoff/pending`. Figures name the run that made them; `signoff run` is the CI run of
`signoff/hatch.toml`.

## Design review of the plan

| id | finding (short) | covered by | result |
|---|---|---|---|
| DR-1 | a code missing from some configurations | RTL case "DR-1 every code in every configuration" (rtl bench, model TDC built from (m, n)); `tests/test_tdc_map.py` on the transistor netlist `analog/tdc.spice` (saff i on slow tap m_i, fast tap n_i; every code -16..+15 in every configuration; equal tap loads) | pass: the RTL case passes (rtl bench, 27 of 27 cases in the CI run); `tests/test_tdc_map.py` 14 checks, 0 failures (CI, `make unit`) |
| DR-2 | quantisation limit cycle without dither | RTL cases "dither subtraction" and "dth changes only on falling edges"; the loop bench runs with the start-edge dither on | RTL cases pass; its effect on jitter is judged by the jitter row (later: model) |
| DR-3 | `cfg_dsm` of a constant gives 0,1,1,0 | RTL case "cfg_dsm: all four configurations, no period below 64 over 4096 cycles" | pass (counts 289 / 1763 / 1752 / 292) |
| DR-4 | canceller subtracting the whole residue | later: canceller and mode switch (pending) | not built |
| DR-5 | incremental PI oscillates | RTL closed-loop cases (phase step: 15 % undershoot, matches a linear model; frequency step removed); loop bench run A (60 ps phase step after cycle 5, response printed) | RTL cases pass (CI run); loop run A at tt: after the 60 ps step, -57.5 ps at cycle 6 to -52.0 ps at cycle 10: the loop removes ~8 ps in five cycles, as the linear model with alpha = 0.05 and one cycle of latency predicts (no growth) |
| DR-6 | div_sel racing FB | own row `divsel_race` (bench divsel: div_sel toggled 200 ps before and after FB in alternate cycles, 20 FB cycles, every count checked) at tt, ss, ff | met: 0 miscounts at tt, ss and ff (CI run); the dividers count right up to 3.8 GHz at ss and 4.7 GHz at tt and ff |
| DR-7 | delay cells can't reach both targets over corners | tdc bench `line_codes` at tt, ss, ff (codes for tauS = 75 ps, tauF = 60 ps; step near target) | both lines reach 75 and 60 ps at every corner (CI run: tt ds 197, df 324; ss ds 17, df 216; ff ds 304, df 371), fine steps 0.06 to 0.32 ps near the targets (tdc bench runs while designing). The slow line's fastest at ss is only a few ps under 75 ps (17 fine codes of range 0), not the plan's 55 ps: pending (vdl-line-reach) |
| DR-8 | band search resolution, KDCO by counts | later: band search (pending) | not built |
| DR-9 | calibration far from the target band | later: delay calibration (pending) | not built |
| DR-10 | offset trim before delay calibration | later: sequencer (pending) | not built |
| DR-11 | loss of lock on planned switches | later: lock detection (pending) | not built |
| DR-12 | model evaluates the logic on REF only | later: the model (pending) | not built |
| DR-13 | TSPC divide-by-two skew | clkout bench (duty of each output at its own mid-swing, both equal start states checked complementary), row duty, 30 mismatch samples at tt, ss, ff | met: 48.90 to 51.17 % over 90 samples (CI run); both equal start states come out complementary at every corner |
| DR-14 | spur node and budget | later: the model (pending) | not built |
| DR-15 | benches too slow for CI | loop bench: step counts and run time in the README; tdc bench separable (tap times plus a full-deck transfer check) | the loop bench took 47 minutes at tt on one core (11:29:34 to 12:16:26, with the other benches on the other cores): tune decks 8 runs, delay-line search, reference steady state, pass 1 (42 ns, 8,551 time points, 47 s) and run A (133.2 ns, 27,648 time points, 2,415 s) (CI run); the tdc bench runs tap times plus one full-deck transfer check (about 9 minutes a corner), not yet the separable offsets |
| DR-16 | cold start over 30 us | later: sequencer and model (pending) | not built |
| DR-17 | jitter lines low; fine step <= 130 kHz | dco bench prints the fine step (`fine_step_khz`) and KDCO | the dco bench prints the fine step: 133.5 kHz at tt and 142.9 kHz at ff at 3.2 GHz (dco bench runs while designing), 150.5 kHz worst over all bands at tt (CI run): over the 130 kHz budget, pending (dco-fine-step); the jitter row itself waits for the model |

## Second review of the plan (cases filed by a person)

Each was checked against the plan as it stands; each held. Where the part is not built, its rule
is written here for the part's issue and the case stands in `signoff/pending`.

| id | case (short) | state |
|---|---|---|
| SR-1 | nothing forces the two divide-by-two flops into opposite states | fixed: in `clkdiv2` flop B takes its data from flop A's first stage, so one edge forces them opposite; the clkout bench starts from both equal states (0/0 and 1/1) and fails unless o and ob come out complementary (they do within ~1.2 ps at tt, ss, ff) |
| SR-2 | band search reads a saturated TDC most of the time | not built (band search). Rule: counters get a REF-timed restart so FB starts each window inside the TDC range; each bit is decided from the unsaturated drift or from the end at which FB leaves the range |
| SR-3 | leaving fractional mode discards up to half a DCO period | not built (mode switch). Rule: leaving fractional mode or changing k is held until the residue is 32/64 (at most 64 cycles); the bench requests the switch at each of the 64 residues and reports the worst |
| SR-4 | large mode changes run trial bands on the live ADC clock | not built (mode switch, band search). Rule: while running, cb steps one band at a time towards the target with fc preset, never leaving 3.10 to 3.20 GHz; the bench adds the widest changes both ways with a clock-period check |
| SR-5 | loss of lock missed when the TDC saturates in fractional mode | not built (lock detection). Rule: any raw end code counts as beyond the loss limit whatever the prediction; an RTL case with saturated codes of both signs at k = 16 |
| SR-6 | model-match rows pass with a badly wrong loop gain | not built (run B and the model). Rule, for both runs: the error is model minus transistor loop in the change made since the step, divided by the transistor loop's change at the last cycle (written into the loop bench's description) |
