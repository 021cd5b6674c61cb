Design review of the tsense plan
================================

The tsense plan went through a design review before any cell was drawn.
Three reviewers each hunted one kind of failure (ordinary operation, limits
and mode changes, budgets) by hand calculation and a few single-device
ngspice runs, and their findings merged into twelve (R1 to R12). A second
reading of the plan added R13 to R16, the first runs of the extractor against
the kit added R17, a recomputation of the budgets after R17 added R18 to
R21, and the review of the switched-capacitor delay generators that replaced
the first converter added R22 to R27, and a check of the 2-T element's
listed miss with single-device ngspice runs added R34. R28 and R29 came from
the mismatch map and its review, R35 from the ngspice checks of their fix
(R30 to R33 come with the delay path's later work). The plan was changed for each finding below. Equation numbers refer to
the reference paper ("A 0.5 V, 112 nW CMOS Temperature Sensor for RFID Food
Monitoring Application", section II) unless the 2-T reference ("Temperature
Sensors and Interface For Ultra-Low Power Microsystems") is named. The
project now contains tsense_bias, tsense_ptat, tsense_ctat and tsense_2t with
their benches and the drc, lvs and pex signoff, the multat extractor with its device, resistor,
buffer, MIM, gate capacitance, drain-shift and switch tables, and the solver
that sizes the whole sensor with its switched-capacitor delay paths, so the
last column says which cover exists now and which part brings the rest.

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
     - The case held in the solver's prediction of the xhigh_po converter:
       1.25 C after the two-point trim at every corner with VCTAT at 1.37 V
       (commit f4358e7). With the switched converters the residual invariant
       holds at the spec point, 0.137, 0.191 and 0.106 C at tt, ss and ff
       (multat size at commit 0812c8b), with ctat_density and the starving
       current as the knobs (R22, R23). The transfer bench at three corners
       comes with tsense_top.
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
     - Covered now for the PTAT generator by proof_ptat (the solver's VPTAT
       at five temperatures against the extracted cell, within 0.54 percent
       at every corner), the hand calculation with the source-referred slope
       in size.test, and the eta_dropped fault, which proof_ptat catches.
       proof_ctat holds the solver's VDD less VCTAT against the extracted
       tsense_ctat within 1.25 to 1.58 percent at tt, ss_cold and ff_hot,
       each stage in its own well, and proof_sense2t the 2-T output on the
       native pair within 0.38 to 0.66 of its tolerance (commit 3e4562e,
       CTAT generator and 2-T element).
   * - R3
     - Gain, delays and time-out contradict each other. Delays of 300 to
       400 us give an LSB of 0.29 to 0.38 C at ff_hot. At 400 us the ss_cold
       edges at -10 C come at 537 and 655 us, after the 1024-period
       (409.6 us) time-out, and the code is 0.
     - high
     - Delays are sized from the ff_hot gain (about 360 us at tt, and
       530 us after R17). The time-out is 4096 periods from st and fires
       when either edge is missing. The late edge must stay under two thirds
       of the time-out, which multat holds as an invariant.
     - Covered now by the late-edge and gain invariants of multat size and
       their tests just past each limit (delay.test). With the xhigh_po
       converter they could not both hold; at the switched spec point the
       least gain is 7.61 codes/K (ss) and the late edge 789 us (ff) against
       1092 us (commit 0812c8b). The transfer bench at ss_cold comes with
       tsense_top.
   * - R4
     - The CTAT converter cannot be built as drawn. An NMOS follower with its
       source at VCTAT = 1.27 V needs a gate of 1.9 to 2.3 V at ss -10 C,
       1.27 V across 12 MOhm draws 106 nA, and Rc = Rp gives no Tx at all
       (tp 296 us, tc 81 us).
     - high
     - The low VCTAT puts the follower gate at 1.43 to 1.63 V. Rc/Rp is set
       from VCTAT/VPTAT at Tx. An amplifier can replace the replica, and its
       mirrors then count in the matching budget.
     - The case held: with VCTAT at 1.37 V the solver put the CTAT
       follower's gate at 2.2 to 2.3 V against 1.709 V (commit f4358e7), and
       three CTAT stages cannot reach the low VCTAT of the fix. R22 replaced
       the converter. The delay bench's headroom figures and proof_delay come
       with the delay generators.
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
       i_branch_na of the bias bench, and by the current invariant of multat
       size, which sums every branch over a repeated cycle at every corner
       and bench temperature, the start-up's sense feed included (189 to
       230 nA at the switched spec point, commit b7d3380). The analog_current row comes with the transfer
       bench.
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
       (60 us at most, and at every crossing of the ranges in the crossings
       study), and by the start-up sum of multat size (48.5 to 59.1 us at the
       switched spec point, commit b7d3380), which delay_ngspice.test holds
       against a transient of the current source and PTAT generator. The
       start-up kicks vbp only late in the ramp and briefly, through a sense
       node of its own; a start-up that let go as soon as the source ran
       left the PTAT generator's 2.6 pF line to its 18 nA feed (101 us).
       The start-up row of the whole sensor at -10 and 20 C comes with
       tsense_top.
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
   * - R13
     - The first conversion after power-up can start before the sensor has
       settled. The sequencer waited only 8 periods (3.2 us), while the core
       may take up to 100 us and a follower gate fed with about 4 nA needs
       200 us to reach 1.6 V. A lag of 20 us between the two paths is a
       window error of 20 us (about 6 C at tt), yet done comes with a
       plausible code. The startup row reads core voltages only and does not
       fail.
     - high
     - The sequencer holds st low for 256 periods (102.4 us) after power-up.
       The follower gates count in t_settle_us and are kicked by the start-up
       circuit. The startup bench compares the first code after a 10 us ramp
       with the code of a settled run, and the two must agree within 1 code.
     - The bias bench alone needs 44.0 us at ss_cold to settle after the
       ramp, far beyond the old 3.2 us, so the case held. The solver's
       start-up sum now counts the follower gates, which the start-up kicks
       through their feeds on vbp. The rest comes with tsense_top (startup
       bench rows); until then the pending row review:first_conversion holds
       it.
   * - R14
     - Mismatch of Tx can overflow or close the window without a failing
       row. Tx at 28 C plus 5 K at ss_cold (12 codes/K) gives code 516 at
       -10 C, and Tx at 20 C gives a zero window (code 0) at 20 C. Mismatch
       samples only reach err2_abs_c, where a clamped code adds 0.3 C and a
       zero code adds nothing, so both pass the 0.75 C limit.
     - high
     - Tx is placed at 25 to 27 C with a 3 sigma of 4 K or less. err2_abs_c
       and err1_abs_c print 30 for a code 0, an overflow or a flipped window.
     - Comes with the transfer bench (its short tests with a zero, an
       overflowing and a flipped sample, and trim2_error_mc). Until then the
       pending row review:tx_mismatch_window holds it.
   * - R15
     - The current row misses the precharge refill. Cp and Cc draw nothing
       from VDD between st and done, so a run that starts with both full
       never pays the refill of about 11 pC (37 nA at ff_hot over 300 us). A
       reading of 280 nA then stands for about 317 nA in repeated use.
     - high
     - i_analog_na is the supply charge over one whole repeated cycle
       (conversion, precharge and the next st rise) divided by the cycle
       length.
     - The solver's current invariant is the supply charge over the repeated
       cycle, refill included, and its test holds it against a hand sum of
       C dV (delay.test). The analog_current row and its short test come with
       the transfer bench; until then the pending row review:current_refill
       holds it.
   * - R16
     - Cutting the mismatch samples to three temperatures eases the row.
       Two of the three are trim points and carry no residual. A sample with
       0.65 C of curvature passes at 5 C (0.45 C with -0.2 C of
       quantisation) but fails at 12.5 C (0.79 C).
     - medium
     - Every mismatch sample runs all five temperatures, in place of the cut
       to three of R9. CPU time is saved by stopping each transient at done.
     - Comes with the transfer bench (trim2_error_mc with 40 samples at five
       temperatures). Until then the pending row review:mc_five_temps holds
       it.
   * - R17
     - ngspice applies no tc1 or tc2 to the xhigh_po body, because its value
       is an expression of node voltages (an open issue of the kit). The
       simulated resistor is flat from -40 to 85 C (737.4 kOhm at both ends
       for 100 um by 0.35 um), while the card states tc1 = -2.47e-3/K. Ip
       then rises by 0.30 rather than 0.6 percent per kelvin, the window
       slope falls from 0.95 to 0.65 percent per kelvin, and delays of 360 us
       give 4.7 codes/K at ff_hot instead of 6.7. In silicon the card's tc1
       would scale the window by R(T), about 0.5 C of residual that no
       simulation shows.
     - high
     - The delays are sized again to 410, 530 and 740 us (ff_hot, tt,
       ss_cold). multat keeps the extracted (flat) and the card's resistor
       sets. It sizes and proves with the extracted set and predicts the
       residual with both. A study bench outside CI, with plain resistors at
       the card's tc1 and tc2, checks the silicon prediction.
     - Covered now by the resistor table of the extractor, in which the
       fitted tc1 of the simulated body is zero while the card states
       -2.47e-3/K. The extractor tests list this as the miss
       extract-kit-tc-1. With the xhigh_po converter multat size printed the
       residual for both sets (1.25 C flat, 1.70 C with the card's tc at tt,
       commit f4358e7). The switched converters carry no resistor in their
       currents, so both sets give the same figures. The resistor study
       comes with the transfer bench.
   * - R18
     - Tx moves by about 9 K each way between ss and ff. The kit shifts the
       NMOS threshold at the corners by an amount that depends on L, so the
       ratio of L = 1 and L = 16 um units moves VPTAT by 13 percent at a
       fixed temperature (0.340 V at ss and 0.385 V at ff, 5 C, drawn cell
       after extraction). The PMOS CTAT stack does not follow. With VCTAT
       fixed, Tx is 35 C at ss and 16.6 C at ff, which gives code 603 at
       ss_cold -10 C (overflow) and a flipped window at ff_hot 20 C.
     - high
     - Every ratio of eqs. 4 and 5 is built from one unit length, with width
       and current ratios only. A rebuild of the PTAT cell at L = 4 um
       throughout gave an ff/ss ratio of 0.985 (about 1.2 K of Tx). Tx at
       every corner is a multat invariant.
     - Covered now for the PTAT generator: the solver builds every ratio from
       one unit length and stops on a ratio of two lengths, and ptat_shift
       holds VPTAT at 5 C within 2 percent of the tt prediction at every
       corner (-0.08 to -0.12 percent on the drawn cell, commit 804ed90).
       The Tx invariant holds at the switched spec point, 26.0 to 27.5 C in
       a band of 23 to 30 C (commit 0812c8b). ctat_shift holds VCTAT at 5 C
       within -0.06 to 0.90 percent of the tt prediction on the drawn cell
       (commit 3e4562e); the code rows come with the transfer bench.
   * - R19
     - Matching was under-budgeted. With linear converters a 1 percent error
       in the delay ratio moves Tx by 1/(p + s) = 1.57 K, not 1 K. The 5/2
       unit current sources of the drawn PTAT cell give a sigma of VPTAT near
       6.7 mV (1.8 percent), which is a 3 sigma of Tx near 8.6 K from the
       PTAT cell alone. At tt a sample with Tx below 20.1 C flips the 20 C
       window (2.1 percent per sample), so 40 samples fail with a probability
       of 57 percent. Sizing for 4 K takes about 20000 um2 of gate, or about
       78000 um2 at the present layout density.
     - high
     - Every device that sets a ratio counts in the budget at 1/(p + s)
       kelvin per percent. multat prints the sigma of Tx per device group and
       the probability of a bad sample. The map trades gain, Tx band and
       matching area, and the area table is closed again at the chosen point.
     - Covered now by the solver's mismatch prediction (doc/mismatch.md):
       every ratio-setting group at 1/(p + s) from the kit's coefficients,
       3 sigma of Tx 11.74 K at the spec point, and runs of 40 tt samples
       with a bad one at 0.134 percent against a limit of 1 percent
       (bin/multat size at commit 1638f03). Its sigma of VPTAT and VCTAT
       holds within 0.9 and 6.4 percent of 30 samples of signoff sim
       (make mismatch-test). The delay path's mirrors, which the plan left
       out of reach (116 K without it), swap every converter period. The
       area table is closed at the chosen point in doc/feasibility.md
       (bin/multat map). trim2_error_mc with 40 samples against the
       prediction, and a rerun with a fresh seed, come with the transfer
       bench.
   * - R20
     - The code range has no margin at the edges of the Tx band. At ff the
       PTAT slope is 0.27 percent per kelvin, so delays of 410 us give
       6.2 codes/K (2 LSB = 0.32 C). At ss_cold and -10 C the code is 453 to
       479 for Tx of 25 to 27 C, and 502 to 528 with 4 K of mismatch, which
       overflows.
     - high
     - multat holds as an invariant that the ss_cold code at -10 C, with Tx
       at the top of its band plus 3 sigma, stays at 505 or less. The map
       narrows the Tx band and the 3 sigma where this needs it (for example
       24.5 to 25.5 C and 3.5 K).
     - The invariant and its short tests just past 505 and under 1 are in
       the solver (mismatch.test), at every corner with Tx at the band's
       edges and 3 sigma. No point of the map meets it: at the spec point
       fs reads 533 at -10 C against 505 with the band at 32.2 to 39 C and
       3 sigma of 11.74 K (doc/mismatch.md, Code range). It stands as the
       listed miss miss:mismatch-code-range, printed by every multat run.
       The code_max row comes with the transfer bench.
   * - R21
     - The curvature knob cancels only one common factor of the window. The
       buffer threshold drifts by about 2 mV/K and scales both delays by
       +0.18 percent per kelvin (NMOS input) or -0.25 percent per kelvin
       (PMOS input). With a flat resistor the design point of the plan leaves
       0.43 to 0.51 K, and cancelling that needs VCTAT near 1.3 V, which R4
       rules out. At a point that is exact for the flat resistor the card's
       tc1 leaves about 0.54 K, or about 0.84 C in silicon with 0.3 C of
       quantisation, while sign-off passes.
     - high
     - The residual invariant holds for both resistor sets and the buffer
       drift. The map compares the xhigh_po converter with a
       switched-capacitor converter clocked from the counter clock, whose
       delay in clock periods depends on no resistor, no absolute capacitance
       and no clock frequency. A change of converter gets its own design
       review.
     - The drift is measured now by the extractor's starved-stage
       thresholds at 10 nA (at tt from -10 to 20 C, -2.1 mV/K with an nfet
       input and +2.4 mV/K with a pfet input), and the solver carries it into
       both delays and prints the residual for both resistor sets. The
       invariant on the card's set and the converter choice come with the
       feasibility map, then the transfer bench and the resistor study.
   * - R22
     - The first CTAT converter cannot be built. Three stages of eq. 5 give
       VCTAT of 1.37 V at 26 C and 1.41 V at -10 C, so an NMOS follower with
       its source at VCTAT needs a gate of 2.22 to 2.33 V against VDD less
       4 VT of 1.709 V, and its drain passes under its source half a volt
       before the pfet-input threshold. Ic falls only 0.1 percent per kelvin,
       and the two-point residual is 1.25 C (1.70 C with the card's tc).
     - high
     - The PTAT path takes its current from MD1, a copy of MP4 on g2. The
       CTAT path forces node A across its conductance with a flipped voltage
       follower (MD6, a copy of MC6 on h3, and the PMOS pass MD7), and each
       path hands its current to the ramp through one PMOS mirror. The
       conductance is a switched capacitor.
     - multat size spec/tsense.spec meets every invariant of the delay path
       with this topology (size-spec-point-1 in size_ngspice.test; figures in
       the solver notes, commit 0812c8b). Node A and the currents of both
       converters are held against ngspice in delay_ngspice.test. The delay
       bench's headroom rows and proof_delay come with the delay generators.
   * - R23
     - The discharge variant of R22 cannot cancel the curvature. With Cp and
       Cc on VSS and an nfet-input threshold the residual stays near 0.31 C,
       because the threshold would have to drift 0.224 percent per kelvin.
     - high
     - Each capacitor hangs from VDD and is charged to VDD while its ramp
       node is held at VSS, one PMOS mirror per path charges the ramp node,
       and the pfet-input first stage sees the capacitor's own voltage. The
       density offset is m VT ln d.
     - The solver builds the ramp from VSS with a pfet input and stops on
       an nfet input with a switched converter (delay-switched-spec tests in
       delay.test). The two-point residual at the spec point is 0.106 to
       0.191 C at tt, ss and ff against 0.2 C (commit 0812c8b). The transfer
       bench comes with tsense_top.
   * - R24
     - The flipped follower neither starts nor settles. After a 10 us ramp
       the gate line of MD7 and MD8 rises to about 1 V and only MD6's 0.6 nA
       pulls it back, node A reaches its value after 205 us, overshoots and
       rings with a 77 us period until about 760 us.
     - high
     - The loop's phase margin of 60 degrees or more with the switched load
       is an invariant at every corner and bench temperature, with the
       compensation it needs. MD6's bias is sized for the line's slew, the
       start-up holds the line low until node A is near its value, and the
       line's slew is in the start-up sum.
     - The loop is modelled from the tables' small-signal figures with
       MD6's cascode term and a lead network on the gate line (delay-loop,
       delay-roots and delay-overshoot tests against closed forms and an RK4
       step), the margin is an invariant with its tests just inside and past
       60 degrees in both orders (delay-switched-check-4 and -5), and MHC
       holds the line low at start-up. The loop holds the drain and source
       capacitance of its devices from the extractor's gate table. The loop
       broken at x in ngspice reads 62.9 degrees at tt and 5 C
       (delay-ngspice-margin-1), 4.6 degrees under the model, whose lead
       network is sized with 5 degrees of design margin (commit b7d3380). The
       model's margin and step are listed misses (delay-ngspice-margin-2,
       delay-ngspice-step-1). MD9 carries 25 to 34 nA and the CTAT
       converter's start-up is at most 59.5 us (commit 0812c8b). The
       settling row and the startup bench come with the delay generators and
       tsense_top.
   * - R25
     - CI time left out the converters' settling. A conversion started
       20 us after an operating point taken with the switches open came 18.0
       and 7.5 us late, and 0.8 ms of settling per point makes the transfer
       bench about 250 CPU minutes.
     - high
     - Every transient starts from an operating point with the converter
       nodes set from the tool's prediction (.ic without uic), k and the
       capacitors are chosen against the CI budget, and the CPU time per
       conversion is measured.
     - The conversion-time run (make conversion-time) starts from the
       prediction: the nodes are within their ripple from the first period,
       and one conversion takes 17.2 CPU s at k = 32 with a largest step of
       one clock period, 31 minutes for the transfer bench on 2 cores
       (117.6 minutes at k = 16 with a quarter-clock step), so k is 32
       (solver notes, Run times, commit 0812c8b).
   * - R26
     - Switch parasitics enter the CTAT current. The switch at node A must
       pass 1.31 to 1.36 V, so it is a PMOS; with 5/0.5 um kit switches the
       CTAT delay falls 9 to 10 percent, and predicted as f Csc V alone Tx
       lands about 19 K off.
     - medium
     - multat models the switched node's charge, the MIM bottom plate sits on
       the quiet side, and the parasitic is held near 2 percent.
     - The extractor measures the charge per cycle of each switch pair per
       corner, and the converter current is f (Csc V + q(V)) (delay-charge-1
       against a hand value). With 0.42/0.5 um switches and k = 32 the CTAT
       switch charge is 0.68 to 0.81 percent of Csc V at a Csc of 106 fF, and
       the charge balance of each switched node is held against ngspice
       within 0.7 percent (delay-ngspice-charge-p and -c, commit 0812c8b).
   * - R27
     - The settling check cannot pass with the switched capacitor's ripple.
       Each phase drops the PTAT node by 24 mV and node A by 40 mV, and
       moves VPTAT and VCTAT through the copies' gates, so a settling time
       against a 1 percent band reads the end of every run.
     - medium
     - A node's settling is judged on its average over one period of the
       converter clock, in the bench and in multat's sum alike.
     - The solver's start-up sum takes node A and the mirror lines on their
       means over a converter period, and the ripple is predicted per corner
       (69 mV PTAT, 287 mV CTAT at tt and 5 C; 73 and 293 mV in ngspice,
       commit 0812c8b). The startup bench and its
       short test with a rippling node come with tsense_top.
   * - R28
     - No point of the map meets the code range with mismatch, and Tx spans
       32.25 C (fs) to 38.9 C (sf) although Ip and Ic agree within 0.1
       percent between sf, tt and fs: the buffer threshold moves from 0.86 to
       1.04 V, and both ramp currents depend on the ramp voltage (MD10 sinks
       on the ramp, and each mirror output has the ramp on its drain).
     - high
     - Each mirror output reaches its ramp through a PMOS cascode (MD5,
       MD13), and MD10 sinks at MD13's source y. multat holds tp/tc at the
       sf and fs corners within 0.3 percent at the design temperature and
       every cascode's headroom at 0.9, 1 and 1.1 times the supply.
     - Covered in the tool: tp/tc 0.16 percent apart between sf and fs
       against 2.75 before, Tx within 0.44 K between sf, tt and fs (multat
       size at commit 61844ee, Cascodes and the swap in doc/solver.md).
       ngspice holds both ramps flat within 0.05 percent from 0 V to the
       highest threshold, and tp and tc at sf and fs within 2.3 percent,
       0.23 percent apart in tp/tc (delay_ngspice.test at the same commit).
       Without the cascodes the flatness reads 7.0 and 137 percent (make
       delay-uncascoded). MD13 does not hold y between the follower's
       phase-1 bursts (R35 below). The resistor and capacitor corners, which
       the old ramp-voltage dependence had cancelled by chance, are taken
       out by a trim stack (Tx within 4.23 K over the corners). The code
       range stays a listed miss for the matching knobs of R30 to R32.
   * - R29
     - A mirror swap moves charge between the unlike drain voltages of a
       pair and takes it from the ramp: 8.3 percent of the CTAT ramp current
       in a review run, about 17 K of Tx.
     - high
     - Both devices of every swapped pair work at one drain voltage: the
       swap switches sit between the devices and their cascodes, MD2 and MD3
       on equal cascodes on vcc, MD9 and MD10 on equal NMOS cascodes on vcn
       (its level I R over VSS from a resistor fed from vbp), and MD8's
       drain held at node A by the line vcc (MD18, a copy of MD6 on h3).
       multat holds each pair's drains within 20 mV and counts 2 C f times
       the gap in the ramp currents.
     - Covered in the tool by the pair-gap invariant and the swap charge, and
       in ngspice for the PTAT ramp (2.84 pA running against sw held low,
       1.70 pA predicted, resolution 3.18 pA, delay_ngspice.test at commit
       61844ee). Without the cascodes a swap moves 151 pA on the PTAT ramp
       and 917 pA on the CTAT ramp (make delay-uncascoded at commit
       823d4b8). The CTAT ramp misses in ngspice (R35).
   * - R35
     - MD13 does not hold MD8's drain y at node A. The flipped follower
       replaces the charge of phase 1 in a burst of about a microsecond, so
       MD8's copy is a burst over MD10's constant sink, and between bursts
       MD13 turns off and y swings from 1.04 to 1.54 V (tt, 5 C, ngspice, at
       the draft point of commit a8e2a1e). At commit 61844ee the CTAT ramp
       reads 3.1 percent high, the swap moves 74 pA against -2.4 pA
       predicted, the window at -10 and 20 C misses by 28.5 and 38.8 percent
       of its span, and its slope by 10.2 percent.
     - high
     - Open. y needs a hold that works with a pulsed current: a capacitor on
       y of a few pF, a follower current spread over the converter period,
       or the subtraction of MD9's copy ahead of the cascode. The tool's
       static model of y, and so its MD7/MD8 gap, stands until one is
       chosen.
     - Listed misses of delay_ngspice.test (ramp-c, swap-c, window-1,
       window-2, slope-1) with their figures; the next delay-path issue.
   * - R34
     - The same-type 2-T element cannot work on nfet_g5v0d10v5. M1 has its
       gate on VSS, so at 25 units against one of 5/4 um the pair carries
       about 0.14 pA at tt and 5 C, under the model's floor, and ngspice
       reads 0.16 mV where the solver gave 70 mV.
     - high
     - Both devices are the kit's thick-oxide native nfet_05v0_nvt, extracted
       like the other units at every corner; the solver predicts the output
       with body effect and M2's drain term, and holds the element's current
       at 100 times the model's floor or more.
     - The extractor's native tables and floor table (extract-nvt-deck-1,
       extract-read-floor-1), the floor invariant (size-2t-2 to size-2t-4)
       and size-ngspice-sense2t-1 (50.12 mV predicted against 49.30 mV in
       ngspice at tt and 5 C, commit 7d60bdc). proof_sense2t and
       sense2t_headroom hold the drawn, extracted tsense_2t at tt, ss_cold
       and ff_hot (CTAT generator and 2-T element).
   * - R36
     - The sequencer waited for both outputs low; the delay generators hold
       them low until their edges, so every conversion ended one period
       after st, code 0.
     - high
     - It waits for both high.
     - digital.test rise rows, loop.test.
