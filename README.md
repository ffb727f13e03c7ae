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

RESULTS-TABLE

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

LOOP-BENCH
