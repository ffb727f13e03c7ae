# hatch-vernier

hatch-vernier is a fractional-N all-digital PLL for SKY130 that clocks the high-speed ADC of a
mixed-signal receiver chip. An LC DCO runs from 3.10 to 3.20 GHz, and a TSPC divide-by-two
and buffer give the ADC a complementary 1.55 to 1.60 GHz sampling clock from a 100 MHz
reference. The phase detector is a two-dimensional Vernier TDC: two tunable delay lines
(tauS = 75 ps, tauF = 60 ps, LSB 15 ps), 52 sense-amplifier flip-flop comparators on a spiral
map, and four folding configurations that a second-order delta-sigma picks each cycle. TSPC
dividers (a 4/5 prescaler with program and swallow counters) divide by 31 or 32, and the
logic (SystemVerilog on sky130_fd_sc_hd at 100 MHz) decodes the TDC, filters the phase error
in a proportional-integral loop near 1 MHz and drives the DCO's banks. Every analog block is
a hand-written SPICE subcircuit for ngspice.

## Block diagram

```
 REF pad -> [refbuf] --REF_CK---------------------------> logic clock (100 MHz)
                          |  start (+ dither dth, LSB/4 steps)
                          +-> [tdc: vdl_line slow, vdl_line fast, 52 saff, retime] --q[51:0]--> [hatch_ctrl]
                          |  stop                                                          | | | |
        +--------FB-------+                                        cb[4:0], fc[7:0] <------+ | | |
 [counters] <- [prescaler45] <- [dco_buf] <- [dco + coil_pi] <------------------------------+ | |
   ^ div_sel, mc (sampled mid-count)   |          ^ vbp                                        | |
   +-----------------------------------|----------|------------------ div_sel, fbcnt <---------+ |
                                       +-> [clkdiv2] -> [clkbuf] -> clk_adc_p/n (1.6 GHz)         |
                                [bias (res_high_po)] -> vbp        ds[8:0], df[8:0], dth[1:0] <--+
```

`analog/` holds one block a file (ports in `docs/` and at the top of each file), `rtl/` one
module a file, `benches/pll.py BENCH` every bench, `signoff/hatch.toml` the sign-off
configuration. `docs/registers.md` is the register map, `docs/review.md` the review table,
`docs/failures.md` the design failures met and their fixes.

## Results

Each row of the specification's table, its limit, the figure and the run that made it.
`signoff run` is the sign-off run of `signoff/hatch.toml` that CI makes (`make test`).
Rows not met, and parts not built, stand in `signoff/pending` with their reasons.

The run behind every figure below is the CI run of `signoff run signoff/hatch.toml` on commit
3d3ee53 (schematic netlists: no block is drawn yet; 70 minutes on 8 cores, verdict SIGNOFF OPEN). "pending" rows stand in `signoff/pending`.

| row | limit | figure | corners | state |
|---|---|---|---|---|
| dco_low | <= 3.10 GHz | 2.786 (ss) to 3.005 (ff) GHz | tt ss ff | met |
| dco_high | >= 3.20 GHz | 3.292 (ss) to 3.457 (ff) GHz | tt ss ff | met |
| dco_overlap | >= 20 % | 44.3 % (ss, least) | tt ss ff | met |
| tdc_lsb | 13.5 to 16.5 ps | 14.22 (ff) to 14.47 (ss) ps | tt ss ff | met on the schematic; the lines are not drawn yet |
| tdc_range | >= 360 ps | 455 (ff) to 463 (ss) ps | tt ss ff | met on the schematic; the lines are not drawn yet |
| tdc_inl | <= 1.5 LSB | none | tt ss ff, 20 samples | pending: comparator offsets not measured yet |
| spe | <= 15 ps | none | tt ss ff | pending: pll bench and model not built |
| duty | 48 to 52 % | 48.90 to 51.17 % | tt ss ff, 30 samples | met |
| jitter | <= 1.5 ps | none | tt | pending: model not built |
| spur | <= -40 dBc | none | ss | pending: model and canceller not built |
| power | <= 90 mW | 16.75 mW (transistor blocks, loop run A) | tt | met (the logic's power waits for the flow: goal pending) |
| spur_stretch | <= -45 dBc | none | ss | stretch, not measured (no pll bench) |
| coldstart | <= 30 us | none | tt ss ff | stretch, not measured (no pll bench) |
| loop_lock | <= 30 ps | 4.54 ps | tt | met (cycles 1 to 5: +3.16, +4.54, +3.91, +2.78, +3.22 ps) |
| model_phase_step | <= 20 % | none | tt ss ff | pending: model not built |
| model_freq_step | <= 20 % | none | tt ss ff | pending: run B and model not built |
| settle | <= 5 us | none | tt | pending: settle bench not built |
| mode_switch | <= 60 ps | none | tt ss ff | pending: mode switch, canceller, model not built |
| div_margin | >= 0 % | none | tt ss ff | pending: pll bench not built (divsel bench: the dividers count right up to 3.8 GHz at ss, 4.7 GHz at tt and ff) |
| rtl_failures, rtl_tests | 0; >= 10 | 0 failures of 27 tests | none (RTL) | met |
| flow_setup, flow_hold, flow_drc, logic_power | >= 0 ns, >= 0 ns, 0, <= 10 mW | none | none | pending: the logic's flow not built |
| goal total_power_mw | <= 90 mW | none | tt | pending: needs the logic's power from the flow |
| divsel_race (own row, DR-6) | 0 miscounts | 0 over 20 FB cycles | tt ss ff | met |

Other figures of the same run: DCO core 8.96 mW and tail 4.98 mA at tt, band step 14.6 MHz mean,
fine step 133.5 kHz at 3.2 GHz (over the plan's 130 kHz, pending); TDC 1.37 mW at tt at 100 MHz,
its transfer check at tt with 1 comparator reading off by more than 5 ps; clock output
(clkdiv2, clkbuf, dco_buf) 4.52 mW at tt; prescaler and counters 0.49 mW at tt.

## Tools

The project needs these, all on the design machine: ngspice 45 (with XSPICE d_cosim),
Verilator 5, Yosys with read_slang, Python 3 (standard library only), the SKY130 kit under
`$PDK_ROOT`, and **signoff**, the sign-off command. signoff judges every row of the locked
specification limits (`signoff/hatch.limits.toml`) with the project's benches; its last line
is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every item
that failed stands in `signoff/pending` with its reason.

## Use

    make          # the main job: the whole transistor loop at the typical corner (loop bench)
    make test     # the tests and the sign-off run; .ci/run calls it

`make` and `make test` check the tools first and need no other set-up. While designing, one
bench at one corner: `signoff sim signoff/hatch.toml BENCH --corner tt`.

## The loop bench

`benches/pll.py loop` (signoff bench `loop`) closes the whole PLL in ngspice: every analog
block on transistors (refbuf, bias, coil_pi, dco, dco_buf, prescaler45, counters, the TDC with
both vdl_lines and 52 saffs, clkdiv2, clkbuf with 150 fF ADC loads) and `hatch_ctrl` in
XSPICE d_cosim (Verilator, through the wrapper `benches/cosim/hatch_cosim.v`). Integer mode,
N = 32, started in lock: the bench finds the band and fine code for 3.2 GHz (tune decks of the
DCO and dividers alone), the delay-line codes for 75 and 60 ps (the tdc bench's search), and
preloads them through register writes on the logic's bus; the tank and the bias start from
initial conditions, the reference buffer from its periodic steady state. Pass 1 (the deck
without the TDC, loop held) finds the feedback edges; the reference's phase is then set so
that its edges meet them at the TDC. Run A: the loop runs from cycle 0 (the fourth REF edge,
after the logic's reset and loop-enable synchronisers), a 60 ps reference phase step follows
cycle 5, and the bench prints `lock_error_ps` (largest abs(t_FB - t_REF) at the TDC's inputs
over cycles 1 to 5), `step_response_ps` (the error at cycle 10) and `power_mw` (every
transistor block, averaged over the run).

Budget and cost at tt, CI run above: the loop bench took 47 minutes at tt on one core (11:29:34 to 12:16:26, with the other benches on the other cores): tune decks 8 runs, delay-line search, reference steady state, pass 1 (42 ns, 8,551 time points, 47 s) and run A (133.2 ns, 27,648 time points, 2,415 s). Run A is transient with trap, KLU and at most
6.25 ps steps (50 a DCO cycle): 27,648 time points over 133.2 ns in 2,415 s on one core. The issue's budget for the bench is 45 minutes on
one core; at 47 minutes it is 2 minutes over, and stands in `signoff/pending` (loop-bench-time).

Settings for development only: `HATCH_LOOP_BEHAVIOURAL=dco,div,tdc` swaps those blocks for
behavioural models (a phase-integrating DCO, a divider from its phase, an integrating TDC);
the signoff bench sets no such variable. The loop was closed that way first, then block by
block on transistors (docs/failures.md lists what broke on the way).
