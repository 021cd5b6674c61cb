Design review of the tsense plan
================================

The tsense plan went through a design review before any cell was drawn.
Three reviewers each hunted one kind of failure (ordinary operation, limits
and mode changes, budgets) by hand calculation and a few single-device
ngspice runs, and the plan was changed for each of the twelve merged findings
below. Equation numbers refer to the reference paper ("A 0.5 V, 112 nW CMOS
Temperature Sensor for RFID Food Monitoring Application", section II) unless
the 2-T reference ("Temperature Sensors and Interface For Ultra-Low Power
Microsystems") is named. The project now contains tsense_bias and tsense_ptat
with their benches and the drc, lvs and pex signoff, so the last column says
which cover exists now and which part brings the rest.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Cover
   * - R1
     - The two-point residual is near 1.0 C at tt, ss and ff. The PTAT delay
       goes as R(T)/VPTAT, about 1/(T + 22 K), and leaves 0.75 to 0.8 C on
       its own. With VCTAT at 1.24 to 1.28 V the CTAT delay is nearly flat,
       and the Cp/Cc ratio only moves Tx.
     - high
     - VCTAT near 0.65 V at Tx is the curvature knob (CTAT ratios and stage
       count), and the resistor mix is the second one. multat predicts the
       residual from tc1, tc2 and the buffer threshold drift and holds it as
       an invariant.
     - Comes with the solver (feasibility map of the delay design point) and
       the transfer bench at three corners.
   * - R2
     - Body effect was ignored. A two-stage NMOS PTAT gives 283 mV in ngspice
       against 402 mV by eq. 4. A CTAT stage with its well at VDD gives
       135 mV against 186 mV, and the 2-T element 114 mV against 179 mV at
       5 C. A shared CTAT well at VDD leaves the stage-3 diode gate at 0.12 V
       at ss -10 C.
     - high
     - Each stage is solved at its own source potential with the
       source-referred slope from tables over Vsb. Ratios use a unit device
       of W 5 um or more. The 2-T element is predicted by eq. 4 of the 2-T
       reference with its Vth terms, and each CTAT stage sits in its own
       well.
     - Covered now for the PTAT generator by the ptat bench (vptat at -10,
       -2.5, 5, 12.5 and 20 C, vptat_slope_uv_k) and the note on tsense_ptat,
       which compare VPTAT from eq. 4 (with eta) and from the
       source-referred slope with the simulated one. The extractor tests
       come with the extractor, and proof_ptat, proof_ctat and proof_sense2t
       come with the solver.
   * - R3
     - Gain, delays and time-out contradict each other. Delays of 300 to
       400 us give an LSB of 0.29 to 0.38 C at ff_hot. At 400 us the ss_cold
       edges at -10 C come at 537 and 655 us, after the 1024-period
       (409.6 us) time-out, and the code is 0.
     - high
     - Delays are sized from the ff_hot gain (about 360 us at tt). The
       time-out is 4096 periods from st and fires when either edge is
       missing. The late edge must stay under two thirds of the time-out,
       which multat holds as an invariant.
     - Comes with the solver (invariant test) and the transfer bench at
       ss_cold.
   * - R4
     - The CTAT converter cannot be built as drawn. An NMOS follower with its
       source at VCTAT = 1.27 V needs a gate of 1.9 to 2.3 V at ss -10 C,
       1.27 V across 12 MOhm draws 106 nA, and Rc = Rp gives no Tx at all
       (tp 296 us, tc 81 us).
     - high
     - The low VCTAT puts the follower gate at 1.43 to 1.63 V. Rc/Rp is set
       from VCTAT/VPTAT at Tx. An amplifier can replace the replica, and its
       mirrors then count in the matching budget.
     - Comes with the delay generators (headroom figures of the delay bench
       and proof_delay).
   * - R5
     - The eq. 9 check could not fail. A tolerance of 5 percent of tp + tc is
       45 us against a window of 20 to 53 us, so a window twice too wide, a
       Tx error of 19 K or a flipped window passed.
     - medium
     - The signed window must match within 0.5 us plus 3 percent, and the
       gain within 10 percent.
     - Comes with tsense_top (proof_eq9 rows and their short tests with a
       doubled and a flipped window).
   * - R6
     - Quantisation was under-budgeted. Truncation at both edges gives up to
       1 LSB per code and 2 LSB after trim, which is 0.25 to 0.35 C rather
       than 0.06 C.
     - high
     - The gain at ff_hot must be 6.7 codes/K or more, and the curvature
       budget is 0.2 C.
     - Comes with the transfer bench (lsb and err2 rows).
   * - R7
     - The current budget was incomplete. The replica, the CTAT converter
       branches and a precharge refill (about 61 nA in all) were missing,
       which brings tt to 280 nA and ff_hot near 420 nA.
     - high
     - Every branch is budgeted (185 nA at tt, about 240 nA at ff_hot), and
       multat sums them at every corner and temperature.
     - Covered now for the bias cell's own share by i_total_na and
       i_branch_na of the bias bench. The analog_current row comes with the
       transfer bench and the current invariant with the solver.
   * - R8
     - Start-up is slew-limited. A 1.5 pF gate line at 10 nA passes the 8 us
       time-constant rule but needs 116 us to climb 0.775 V (156 us for a
       PMOS line falling 1.04 V). With the ramp and settling this is 130 to
       200 us at ss_cold.
     - high
     - multat sums C dV/I plus 4.6 time constants along each chain from
       power-up and holds the sum under 60 us at ss_cold. The start-up
       circuit kicks every large gate line.
     - Covered now for the bias cell by the t_start_us row of the bias bench
       (60 us at most). The start-up row of the whole sensor at -10 and 20 C
       comes with tsense_top, and the start-up sum with the solver.
   * - R9
     - CI time grows with the longer conversions. The 43 transfer runs take
       65 to 90 CPU minutes, which is over 60 minutes on 2 cores once the
       decks and fault copies are added.
     - medium
     - The CPU time per microsecond of conversion is measured on the first
       extracted netlist and kept in a table. Past 45 minutes the mismatch
       runs drop to 3 temperatures, with a note.
     - Comes with the extracted transfer bench (CI time table in the design
       notes).
   * - R10
     - cp_quarter makes every code 511, so lsb_c is 7.5/0. A crash is no
       catch, and a skipped step would pass.
     - medium
     - lsb_c prints 7.5 for a code step of zero.
     - Comes with the transfer bench (its short test with a stuck code) and
       the faults (cp_quarter).
   * - R11
     - A saturating counter can never fail code_max. An overflow reads 511,
       which passes, and the clipped trim point even lowers the residual
       (1.04 to 0.38 C).
     - medium
     - A sticky overflow bit is added to the XSPICE model and the RTL, and
       code_max prints 512 when it is set.
     - Comes with the digital models (Icarus test of the overflow bit) and
       the transfer bench (its short test).
   * - R12
     - The locked pending list could not hold a proof row before its cell's
       layout, nor a miss. The /schematic rows and tsense:faults:* fail at
       first because nothing fails under them.
     - medium
     - The lock gains tsense:spec:proof_* and miss:*, and a proof row lands
       with its cell's layout. The pending list drops a row under which
       nothing fails (the /schematic rows, tsense:faults:*) and restores it
       when something fails under it.
     - Covered now by the signoff run in CI, which checks the pending list
       against the lock.
