# hatch-vernier register map (first version)

The register block `rtl/regs.sv` sits on its own bus clock `pclk`. A write happens at a
`pclk` rising edge with `pwrite` high; `prdata` is a combinational read of `paddr`.
Addresses are word addresses on `paddr[5:0]`; data are 16 bits. Bits not listed read as 0
and ignore writes. `rst_n` (asynchronous, active low) sets the reset values below.

| addr | name | bits | reset | access | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 loop_en | 0 | rw | 1 runs the PI loop; 0 holds fc = FC_base + INTEG and the integrator at INTEG |
| | | 1 dither_en | 0 | rw | 1: TDC start-edge dither dth from the LFSR; 0: dth = 0 |
| | | 2 dsm_en | 0 | rw | 1: configuration from the delta-sigma modulator; 0: cfg_fixed |
| | | 3 cal_zero | 0 | rw | drives the TDC's zero-input mux (offset trim) |
| | | 4 bias_en | 0 | rw | enables the bias generator (DCO tail) |
| | | 5 frac_en | 0 | rw | 1: fractional mode, N = 31 + KFRAC/64; 0: integer mode |
| | | 6 nsel | 0 | rw | integer mode: 0 gives N = 31, 1 gives N = 32 |
| | | 9:8 cfg_fixed | 0 | rw | TDC configuration 0..3 when dsm_en = 0 |
| 0x01 | CB | 4:0 | 0x10 | rw | DCO coarse band; a bit = 1 switches its capacitor in (lower frequency) |
| 0x02 | FC_BASE | 15:0 | 0x8000 (128.0) | rw | fine-code base, unsigned Q8.8 fine codes |
| 0x03 | INTEG | 15:0 | 0x0000 | rw | integrator preload, signed Q8.8 fine codes (-128.0..+127.996) |
| 0x04 | DS | 8:0 | 0x000 | rw | slow Vernier line control: 2-bit range and 7 binary bits |
| 0x05 | DF | 8:0 | 0x000 | rw | fast Vernier line control: 2-bit range and 7 binary bits |
| 0x06 | NORM | 15:0 | 0x24EC (36.92) | rw | loop gain G in fine codes per TDC LSB, unsigned Q8.8; bits 3:0 are not used (G to 1/16) |
| 0x07 | KFRAC | 5:0 | 0x20 (32) | rw | fractional word k, 1..63; 0 or >= 64 is refused |
| 0x08 | STATUS | 0 illegal | 0 | r, w1c | 1: an illegal write was refused since the last clear; write 1 to clear |

Reset value of NORM: G = LSB x f_dco x f_ref / KDCO = 15 ps x 3.2 GHz x 100 MHz / 130 kHz = 36.92.
The running value comes from the measured KDCO.

## Illegal writes

A write to KFRAC of 0 or of any value >= 64, or a write to an unmapped address (0x09..0x3F),
is refused: nothing is stored and STATUS.illegal is set. It stays set until a write of 1 to
STATUS bit 0. Unmapped addresses read as 0.

## Clock domains

`loop_en` and `frac_en` enter the `ref_ck` domain through two-flop synchronisers: a change
reaches the loop at the second `ref_ck` rising edge after the `pclk` edge that wrote it.
All other fields are quasi-static: write them while the loop is held (loop_en = 0) and
give them two REF cycles before starting it. Reset is applied at once and released
through a two-flop synchroniser in each domain.

## Outputs and their conventions

| output | from | convention |
|---|---|---|
| cb[4:0] | CB | a bit = 1 switches its coarse capacitor in |
| fc[7:0] | PI filter | a larger code switches more fine capacitance in: lower frequency. With loop_en = 0, fc = round(FC_BASE + INTEG) clipped to 0..255, at once |
| ds[8:0], df[8:0] | DS, DF | Vernier line controls |
| dth[1:0] | LFSR | start-edge delay of dth x LSB/4; changes on the falling edge of ref_ck only |
| div_sel | frac_acc | 1: N = 32 for the FB period sampled next (the counters sample it mid-count) |
| cal_zero, bias_en | CTRL | as written |
| e_obs[9:0] | decoder | phase error of the last conversion, signed, in LSB/4: e_q = 4 code + 2 + dth |
| sat_obs | decoder | the last conversion was beyond the TDC range (all or none of the 32 passed) |

## Fixed point in the loop

| quantity | format |
|---|---|
| TDC code | signed, -16..+15 LSB; the phase error e_q = 4 code + 2 + dth in LSB/4 (-62..+65) |
| G (NORM) | Q8.8, used to 1/16 (Q8.4) |
| alpha G e, rho G e | one product p = G e_q (2^-6 fine codes), then shifts and adds: alpha = 205/2^12 = 0.05005, rho = 41/2^16 = 0.000626 (alpha^2/4 + 0.1 %) |
| integrator | signed Q9.16 fine codes, saturating at -256..+256; loaded with INTEG while held |
| fc | round(FC_BASE + integrator - alpha G e), clipped to 0..255, with the integrator's new value; two REF cycles after the conversion (e_q registered at the first rise, fc at the second, DR-18) |

## Starting the loop (integer mode, first cut)

1. With loop_en = 0: write CB, DS, DF, NORM, FC_BASE, INTEG, then CTRL with bias_en,
   nsel, dither_en and dsm_en as wanted. fc and cb take the written values at once.
2. Write CTRL again with loop_en = 1. The integrator starts from INTEG, so a preloaded
   locked state gives no step.
3. Fractional mode: write KFRAC (1..63), then frac_en = 1; the accumulator starts from 32/64.
