Register map and ports of the logic
===================================

The logic's top is ``hatch_ctrl``. Its register block ``regs`` sits on its own bus clock
``pclk``: a write happens at a ``pclk`` rising edge with ``pwrite`` high, and ``prdata`` is a
combinational read of ``paddr``. Addresses are word addresses on ``paddr[5:0]``; data are 16
bits. Bits not listed read as 0 and ignore writes. ``rst_n`` (asynchronous, active low) sets
the reset values below; it is released through a two-flop synchroniser in each clock domain.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 6 10 70

   * - port
     - dir
     - width
     - meaning
   * - ref_ck
     - in
     - 1
     - REF_CK, 100 MHz: the TDC start and the logic's clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - pclk, pwrite, paddr, pwdata
     - in
     - 1, 1, 6, 16
     - register bus
   * - prdata
     - out
     - 16
     - read data of paddr
   * - q
     - in
     - 52
     - TDC comparators, retimed on the REF falling edge; counted in the half cycle after it
       and registered at the next rise (three REF cycles of latency, below)
   * - fbcnt
     - in
     - 2
     - Gray count of FB, for band search; taken through a two-flop synchroniser
   * - cb
     - out
     - 5
     - coarse band; a bit = 1 switches its capacitor in (lower frequency). CB while the loop
       is held (the band search's trials and result while the sequencer runs); the lock
       detector's band steps while it runs
   * - fc
     - out
     - 8
     - fine code; a larger code lowers the frequency. With loop_en = 0,
       fc = floor(FC_BASE + INTEG) clipped to 0..255, at once
   * - ds, df
     - out
     - 9, 9
     - slow and fast Vernier line controls: DS, DF; while the sequencer runs, the delay
       calibration's trials and result (DS, DF again after a failed calibration)
   * - dth
     - out
     - 2
     - start-edge delay of dth x LSB/4 from an LFSR; changes on the REF falling edge only
   * - div_sel
     - out
     - 1
     - 1: N = 32 for the FB period sampled next (the counters sample it mid-count)
   * - cal_zero, bias_en
     - out
     - 1, 1
     - as written in CTRL, or-ed with the sequencer's (cal_zero during the offset trim,
       bias_en while it runs)
   * - e_obs
     - out
     - 10
     - raw phase error of a conversion, signed, LSB/4: e_q = 4 code + 2 + dth; the conversion
       started at REF rise m reads here from rise m + 2, with e_c
   * - sat_obs
     - out
     - 1
     - the conversion in e_obs gave an end code (all or none of the 32 thresholds passed)
   * - lock
     - out
     - 1
     - lock detector: 64 cycles in a row within +-2 LSB of cancelled error
   * - lock_lost
     - out
     - 1
     - a loss of lock since the loop was started (cleared while loop_en = 0). After a cold
       start it reads 1: the sequencer's own start-up sets it, and while the sequencer owns
       the loop loop_en = 0 does not clear it, so after ready it reports no loss
   * - band_fail
     - out
     - 1
     - a band step was needed past cb = 0 or 31
   * - frac_on
     - out
     - 1
     - the accumulator runs: fractional mode in effect
   * - restart
     - out
     - 1
     - band search: holds the prescaler and counters in their load state; set and cleared at
       REF rising edges; its release is retimed by two flops on ckd in the prescaler, and the
       first FB comes 29 + div_sel DCO periods later, a REF period after the release at N = 31
       and at N = 32
   * - cal_fail
     - out
     - 1
     - the sequencer's delay calibration failed: ds, df are DS, DF, the loop runs, ready
       stays 0
   * - ready
     - out
     - 1
     - the sequencer's start-up is done and the loop locked at the wanted ratio: CLK_ADC
       valid

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 12 8 50

   * - addr
     - name
     - bits
     - reset
     - access
     - meaning
   * - 0x00
     - CTRL
     - 0 loop_en
     - 0
     - rw
     - 1 runs the PI loop; 0 holds fc = FC_BASE + INTEG and the integrator at INTEG
   * -
     -
     - 1 dither_en
     - 0
     - rw
     - TDC start-edge dither from the LFSR; 0: dth = 0
   * -
     -
     - 2 dsm_en
     - 0
     - rw
     - TDC configuration from the delta-sigma modulator; 0: cfg_fixed
   * -
     -
     - 3 cal_zero
     - 0
     - rw
     - drives the TDC's zero-input mux (offset trim)
   * -
     -
     - 4 bias_en
     - 0
     - rw
     - enables the bias generator (DCO tail)
   * -
     -
     - 5 frac_en
     - 0
     - rw
     - 1: fractional mode, N = 31 + KFRAC/64; 0: integer mode (see the mode switch)
   * -
     -
     - 6 nsel
     - 0
     - rw
     - integer mode: 0 gives N = 31, 1 gives N = 32; written with the loop held
   * -
     -
     - 9:8 cfg_fixed
     - 0
     - rw
     - TDC configuration 0..3 when dsm_en = 0
   * -
     -
     - 10 canc_en
     - 0
     - rw
     - ripple canceller on in fractional mode
   * -
     -
     - 11 canc_lms
     - 0
     - rw
     - the canceller's gain adapts by sign-data LMS (mu = 1/64)
   * -
     -
     - 12 band_auto
     - 0
     - rw
     - band steps: at a band-edge fine code, and to make room for a ratio step
   * -
     -
     - 13 seq_en
     - 0
     - rw
     - 0 to 1 starts the sequencer (cold start, below); while 1 the sequencer drives the
       loop; 0 returns every setting to the registers
   * - 0x01
     - CB
     - 4:0
     - 0x10
     - rw
     - coarse band
   * - 0x02
     - FC_BASE
     - 15:0
     - 0x8000
     - rw
     - fine-code base, unsigned Q8.8 fine codes (128.0)
   * - 0x03
     - INTEG
     - 15:0
     - 0x0000
     - rw
     - integrator preload, signed Q8.8 fine codes
   * - 0x04
     - DS
     - 8:0
     - 0x000
     - rw
     - slow Vernier line: code 128 r + f, 2-bit range r and 7 binary bits f; the line's delay
       rises with j = 96 r + f (its DAC leaves 431 - j units), so the top 32 codes of a range
       repeat the bottom of the next; the seed of the delay calibration: write the drawn
       line's tt codes, 333 (DS) and 245 (DF); from the reset values the calibration fails at
       ss and takes 11.5 us longer at tt and ff (the model's cold start on the pll fits of the
       CI run at c7323c6, with the logic at 1f29c8b)
   * - 0x05
     - DF
     - 8:0
     - 0x000
     - rw
     - fast Vernier line: as DS
   * - 0x06
     - NORM
     - 15:0
     - 0x24EC
     - rw
     - loop gain G, fine codes per TDC LSB, unsigned Q8.8, used to 1/16; 64.0 or more is
       refused (36.92 = 15 ps x 3.2 GHz x 100 MHz / 130 kHz)
   * - 0x07
     - KFRAC
     - 5:0
     - 0x20
     - rw
     - fractional word k, 1..63; 0 or 64 and above are refused
   * - 0x08
     - STATUS
     - 0 illegal
     - 0
     - r, w1c
     - an illegal write was refused since the last clear; write 1 to clear
   * -
     -
     - 7:1
     - 0
     - r
     - ready, cal_fail, pending (a ratio change under way or waiting), band_fail,
       lock_lost, lock, frac_on, through a two-flop synchroniser into pclk; lock_lost reads 1
       after a cold start (see the lock_lost port)
   * - 0x09
     - KN
     - 15:0
     - 0x0C05
     - rw
     - fine codes per 1/64 of N, unsigned Q8.8 (12.02 = 100 MHz / 64 / 130 kHz): the fc step
       of each ratio step
   * - 0x0A
     - BSTEP
     - 15:0
     - 0x6BB3
     - rw
     - fine codes per coarse band, unsigned Q8.8 (107.7 = 14 MHz / 130 kHz): the fc preset
       of a band step
   * - 0x0B
     - CG
     - 12:0
     - 0x14D5
     - rw
     - canceller gain seed Tdco / LSB_cal, unsigned Q5.8 (20.83 = 312.5 ps / 15 ps); taken
       while the canceller is off
   * - 0x0C
     - OFFS
     - 7:0
     - 0x00
     - rw
     - TDC offset, signed, LSB/16, subtracted from every error; reads sign-extended
   * - 0x0D
     - CG_RUN
     - 12:0
     - 0x14D5 after a REF edge
     - r
     - the canceller's running gain, Q5.8; read as a quasi-static value (it moves by a
       few 1/256 LSB a cycle in lock), not synchronised

Illegal writes
--------------

A write of KFRAC = 0 or >= 64, of NORM >= 64.0, to the read-only CG_RUN, or to an unmapped
address (0x0E..0x3F) is refused: nothing is stored and STATUS.illegal is set until a write
of 1 to STATUS bit 0. Unmapped addresses read as 0.

While the sequencer starts up (from CTRL.seq_en = 1 until ready or cal_fail), a write to any
register but CTRL and STATUS is held, one deep (a later held write replaces it), and made
when the start-up ends; it is checked for legality then. Reads show the registers, not the
sequencer's values.

Clock domains
-------------

loop_en and frac_en enter the ``ref_ck`` domain through two-flop synchronisers: a change
reaches the loop at the second ``ref_ck`` rising edge after the ``pclk`` edge that wrote it
(the accumulator and the held fc and cb then; the filter and the lock detector, which take
it with the error of the conversion before, at the rise after: the first fc update comes a
further rise later, from the conversion made at the rise before loop_en reached the loop).
nsel sets a held loop's ratio at once, and reaches the sequencer's wanted ratio through the
same synchronisers, with seq_en. All other fields are quasi-static: write them while the loop
is held, or, for canc_en, canc_lms, band_auto, KN, BSTEP and OFFS, while no mode switch is
under way.

Fixed point in the loop
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - quantity
     - format
   * - pipeline
     - three REF cycles of latency (DR-18, DR-30, DR-41): the conversion started at REF rise
       m is retimed at the fall, its configuration's 32 comparators counted in four groups
       of eight and registered with its dither at rise m + 1; code, e_q and e_c follow in
       that cycle and are registered at rise m + 2; fc at rise m + 3. The canceller takes
       the residue, enable, LMS and offset of the conversion; the filter and the lock
       detector take run, the ratio step and the room's band step a cycle late, with the
       error they act on
   * - TDC code
     - signed, -16..+15 LSB; e_q = 4 code + 2 + dth in LSB/4 (-62..+65), registered at the
       second REF rise after the conversion (e_obs)
   * - cancelled error e_c
     - 4 e_q + (residue - 32) x CG_RUN / 2^10 (CG_RUN to 1/32 LSB, floored) - OFFS, signed
       LSB/16, registered with e_q
   * - G (NORM)
     - used as Q6.4
   * - alpha G e, rho G e
     - one product p = G e_c (2^-8 fine codes), then shifts and adds: alpha = 204/2^12 =
       0.0498, rho = 41/2^16 = 0.000626; the gear adds p/16 (1/16 G e) to fc's proportional term
       while abs(e_c) >= 48 (3 LSB), which the locked loop never reads
   * - integrator
     - signed Q11.16 fine codes, saturating at -1024..+1024; loaded with INTEG while held; a
       mode-switch fc step (+-KN) or band preset (+-BSTEP) replaces one cycle's update
   * - fc
     - floor(FC_BASE + integrator - alpha G e), clipped to 0..255, registered at the REF rise
       after e_c: three REF cycles from conversion to fc; the integrator takes rho G e a
       cycle after the proportional path. By the linear loop with these integers: 65.7 deg
       of phase margin, 1.18 MHz (-3 dB), 1.50 dB of peaking (68.6 deg, 1.11 MHz with two)

Lock detection
--------------

On the cancelled error: lock after 64 cycles in a row within +-2 LSB; loss after 8 cycles in
a row beyond +-12 LSB, where a raw end code counts as beyond whatever the prediction
(SR-5). A fine code of 12 or less, or 243 or more, for 8 cycles steps cb by one band with
the integrator moved by BSTEP the other way (band_auto = 1), or else is a loss; at cb = 0
or 31 it also sets band_fail. Both counts are blanked for 64 cycles after a ratio step or a
band step; a band step clears lock but does not set lock_lost.

Mode switch
-----------

The wanted ratio is KFRAC/64 above 31 with frac_en = 1, or 64 nsel/64 with frac_en = 0. With
the loop running, the running ratio moves towards it by 1/64 a step, each at a REF edge
where the accumulator's residue is 32/64, so the canceller's prediction is 0 across it (at
most 64 cycles of wait a step, SR-3). Each step moves fc by KN two edges after, with the
error of the conversions made at the old ratio (three cycles of latency); whether a step has
room is judged on the fc registered at the step's edge. A step that would leave fc within 13 codes of an end first
gets a band step (cb by one, fc preset by BSTEP), so the DCO moves monotonically within
3.10..3.20 GHz and no trial band is run on the live clock (SR-4). With band_auto = 0 the
ramp waits at the last ratio that fits, with STATUS.pending set; a band step needed past
cb = 0 or 31 sets band_fail. With the loop held the ratio is taken at once. frac_on is high
while the ratio is fractional. After a cold start, with CTRL.seq_en kept at 1, the wanted
ratio follows frac_en, KFRAC and nsel as written, and the running ratio ramps from where it
is to any of them, across 31.5 too (31 + 1/64 and back to 32 in the logic bench's
``switch_across_half_in`` and ``_out``); without the sequencer, nsel is written with the loop
held.

Cold start (sequencer)
----------------------

With CTRL.seq_en going 0 to 1 (ratio from frac_en, nsel, KFRAC as written; DS, DF the seed
codes, the drawn line's tt codes 333 and 245, since from the reset values the calibration
fails; CG the target Tdco / 15 ps), the sequencer, in the ``ref_ck`` domain:

1. bias and DCO: bias_en, 100 cycles (1 us);
2. band search at the integer N nearest the wanted ratio, loop held, fc = 128 (FC_BASE and
   INTEG are not used): successive approximation of cb, each trial after a 2-cycle restart;
   cb[4:3] from 32 FB periods counted on fbcnt (34 or more: fast, 30 or less: slow), else,
   and for cb[2:0], from the TDC drift over 16 cycles (the first end code decides by its
   end); then cb and cb + 1 are compared by drift rate and the slower drift kept (~2.8 us);
3. integer lock (lock and 300 cycles, so the integrator has settled, or 1024 cycles);
4. one ratio step towards the band (k = 63 for N = 32, k = 1 for N = 31), 200 cycles, then
   KN = the integrator's change, NORM = KN x 3.07 (N = 32) or x 2.98 (N = 31): KDCO
   measured in closed loop; these replace KN and NORM while the sequencer runs; a band
   step within the step's cycles voids the measurement: the ratio returns, and steps 3 and
   4 run again in the new band (about 5 us), up to three times; a band step in a fourth
   window voids it too: its 200 cycles run again from the step, and KN and NORM stay the
   registers';
5. the mode switch ramps to the odd k nearest the wanted ratio (band_auto and the
   canceller forced on);
6. delay calibration there, with configuration 0, the dither on and the canceller at CG with
   its LMS off: 8 windows of search from the seeds, each line's DAC current stepped by 1/4,
   1/8 .. of itself by its own sign (a quarter of that when the two signs differ), then 12
   windows of sign-LMS on j, each line by its own sign (20 windows of 72 cycles, 14.4 us); a
   search pass reaches 0.58 to 1.59 times the current it starts from, so a pass whose
   slow-line signs were all alike runs again from where it ended (5.76 us), up to three
   passes; a third pass still all alike, or a j at 0 or 415, sets cal_fail and holds the loop
   with the seeds;
7. offset trim: cal_zero for 262 cycles, the loop's error held at 0, OFFS = the mean of 256
   conversions through the dither, in LSB/16; it replaces OFFS while the sequencer runs;
8. lock again (lock and 64 cycles, or 1024), then the wanted ratio by the mode switch, lock
   and 200 cycles: ready.

No band search runs after ready (SR-4). CG must be the target for the wanted N (20.83 at
N = 32, 21.51 at N = 31).

Starting the loop (preload)
---------------------------

1. With loop_en = 0: write CB, DS, DF, NORM, FC_BASE, INTEG, then CTRL with bias_en, nsel,
   dither_en and dsm_en as wanted. fc and cb take the written values at once.
2. Write CTRL again with loop_en = 1. The integrator starts from INTEG, so a preloaded
   locked state gives no step.
3. Fractional mode: write KFRAC, KN and BSTEP; set canc_en and canc_lms, band_auto if the
   change may pass the fine range; then frac_en = 1.
