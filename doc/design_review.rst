.. ==============================================================================
.. design_review.rst  Review findings and the runs that cover them
.. ==============================================================================

=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed before design work by readers who had no part in it and
who worked concrete cases by hand. Their ten findings, R1 to R10, were fixed in
the plan. The table below gives each finding as it stands in this design, with
the test or run that covers it. A run named "make sim" is the chip bench of
benches/chip.py on the schematic at the stated corner, run outside sign-off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The switched capacitors draw 10 uA in pulses through the 1 kohm
       reference, so the replica integrates a sagging reference and Gm is set
       4 to 9% high.
     - blocking
     - Kelvin pins. The replica reads refp, refn (no current), the switched
       capacitors charge from frefp, frefn.
     - ``make -j3 r1`` (tt, 27 C, extracted OTA): force pins at 10, 100
       and 300 ohm all give code 20 and fc_error +0.20%. The first circuit
       gave codes 19 and 18 at 10 ohm and 1 kohm. 300 ohm is the datasheet's
       largest source resistance (doc/runs.md, Sec. 1).
   * - R2
     - Finite OTA gain and excess phase move the cut-off by several percent,
       unseen by the replica.
     - blocking
     - The typical value is folded into the ladder capacitors (cut-off at
       1.01 MHz at code 20, tt). The gneg cell was not needed at typical and
       is not built.
     - chip fc_error_pct (-0.61, +0.91, -0.44%) and ripple_db (at most
       0.63 dB) at the three corners (signoff run, schematic).
   * - R3
     - The replica's large-signal Gm at 250 mV lies below its small-signal Gm,
       by an amount that moves with corner and code.
     - major
     - Two replica OTAs each take half the reference, and the typical
       value is folded into C_sc. The model shows that what is left varies
       with the corner, not the code (1.06 to 1.89% at the calibrated codes,
       0.57% at worst against typical), so no code-indexed correction is
       built.
     - Model bench, cubic term at each corner's code (doc/runs.md, Sec. 16);
       the model's replica current agrees with the OTA bench's operating
       point within 0.4%.
   * - R4
     - A DAC of 20 + code pins slow-hot, high-MIM corners at code 63.
     - major
     - I_u (19 + code), reset code 20, range 0.70 to 1.45 of the nominal Gm.
     - chip code at each corner (signoff run); make crossings (doc/runs.md
       Sec. 9): codes 8 to 33 at the 11 crossings with figures, none at 63.
   * - R5
     - A strobe from the logic lands a few ns off the end of phi2.
     - major
     - The comparator is clocked by clock_phases at the edge that ends phi2,
       gated by strobe_en.
     - chip fc_error_pct at slow_cold and fast_hot (signoff run).
   * - R6
     - The two chip runs could not be shown to share one mismatch draw.
     - blocking
     - Both runs solve an operating point at vdd, reset held and code 20, and
       compare the filter's output offset. Run 1's operating point is its own
       ngspice process, because the cosimulated logic starts once a process.
     - chip bench, which fails when the offsets differ by more than 1 uV.
   * - R7
     - A dead comparator gives code 32 with done raised.
     - major
     - Reset code 20, cal_fail at 0 or 63 or when the passes differ by more
       than 12.
     - sar_tb (stuck-0 and stuck-1 cases), failures = 0.
   * - R8
     - Averaging the two codes leaves about 1.5 (Vos / 250 mV)^2.
     - major
     - Pair 40 um2 a device, followers 40 um2.
     - fc_error_mismatch, 10 fixed seeds at typical (signoff run): -3.60 to
       +1.99%, within the specification's 4%.
   * - R9
     - VL has the least common-mode load, so its CMFB crossover sits among
       the mirror poles.
     - major
     - 0.83 pF of C_L a side is grounded MIM.
     - cmfb: at least 88 degrees for every loop at codes 0, 20 and 63 at the
       three corners (signoff sim, schematic).
   * - R10
     - The replica's output ramp on a small C_h gives a Gm error that chopping
       does not cancel.
     - major
     - C_h is 20 pF. The two halves of C_sc now dump together (case S3).
     - chip fc_error_pct at slow_cold (signoff run).

2. Cases from the second review
===============================

A second reading of the plan gave four more cases. Each was run on the
shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A bit of 8 clock cycles ends before the hold voltage settles, so a
       decision can follow the previous trial.
     - major
     - Twelve cycles a bit (36.75 us of search). The case held: after a step
       from code 32, V_o at the 8th strobe was still 0.91 LSB from its settled
       value at tt and flipped the decision at code 20. At the 12th strobe the
       residual is 0.19 LSB.
     - ``benches/calibrator_steps.py`` at tt, 27 C, 1.8 V; chip settle_us.
   * - S2
     - The ladder's common mode may latch near vdd after an overload.
     - major
     - None was needed at the three corners then run, where every node came
       back within 6.3 mV of vcm in 10 us. The latch was later found at
       sf, -40 C, 1.62 V (M1 in Sec. 4) and is fixed there.
     - cm_recover bench from both rails, held as project rows (Sec. 4).
   * - S3
     - With the halves of C_sc in antiphase, the balance read at the end of
       phi2 depends on the clock's duty cycle.
     - major
     - Both halves charge in phi1 and dump in phi2, so the balance at the end
       of phi2 covers a whole period. A 40/60 clock moves the settled V_o by
       0.12 LSB against a 50% clock.
     - ``benches/calibrator_steps.py`` (duty60 against duty50).
   * - S4
     - The strobe could fall on the clock edge at which the logic reads the
       decision.
     - major
     - phi2 is clk high. The strobe comes at the falling edge inside the last
       cycle of a bit, and the logic reads cmp at the next rising edge.
     - sar_tb; chip bench, which fails unless the final code is the mean of
       the two passes it rebuilds from the strobed decisions.

3. Review of the first whole circuit
====================================

The first whole circuit was run at nine crossing corners and over 30 fixed
mismatch seeds, which gave nine more cases, L1 to L9. Two crossings became
locked corners (hot_low: fs, 85 C, 1.62 V, high MIM, and cold_high: sf, -40 C,
1.98 V, high MIM). The table gives each case as it stands in this design.
Figures named "OTA bench" are from benches/ota.sp on the schematic OTA unless
said otherwise; doc/runs.md gives the runs behind them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At hot_low the pair left saturation against its mirror diode, so Gm
       fell from 26.1 uS at code 20 to 14.9 uS at code 63 and the search ran
       to code 63.
     - blocking
     - nfet_01v8_lvt mirrors 48/1, CMFB triodes 3/2.5, tail, loads and DAC
       pbias diodes at L = 2, loads trimmed to 68.6/2 for the common mode.
       Gm now rises at every code at the five corners (least step 0.15% at
       hot_low, extracted OTA). Two targets stay unmet at hot_low: Gm at code
       63 is 45.9 uS against the 44.0 uS that calibration needs there, 4%
       over it rather than 10%, and the pair keeps 50 mV of margin only up to
       code 37 (schematic).
     - ota_gm_step and ota_gm_top rows at five corners (signoff run); make
       margin; both misses in signoff/pending.
   * - L2
     - The calibrated cut-off drifted with temperature, +2 to +3% cold and
       -1 to -3% hot.
     - major
     - The replica is two OTAs that each take 125 mV against vcm, so its
       large-signal term falls to a quarter (0.986 of small-signal Gm at tt).
       The drift that remains comes from the ladder's cut-off per unit Gm
       rising with temperature, about +2.4% from 27 to 85 C once the node
       common mode is allowed for; C_sc is centred between the two ends.
     - fc_error and the fc_error_stretch row at five corners (signoff run):
       -1.78% to +3.15% in the CI run of commit d7e4e8d, the 2% stretch
       missed at hot_low; doc/runs.md Sec. 6, and Sec. 9 for the crossings
       that were run.
   * - L3
     - Calibration did not narrow the 30-seed spread (2.09% after, 2.08%
       before) and two seeds broke 4%.
     - blocking
     - Per-group run: the tail and the mirror set each OTA's Gm. The tail went
       from 64/1 to 128/2 and the mirror to 48/1 lvt, taking the OTA's own
       spread from 0.83% to 0.39%, and the replica averages two OTAs.
     - fc_error_mismatch, 10 fixed seeds (signoff run); doc/runs.md Sec. 5.
       The 30-seed run on commit ccb159e (doc/runs.md Sec. 10): 29 seeds
       with figures, all within 4%, 1.29% rms against the 0.8% aimed at;
       seed 12 stopped at the start-up check (node common mode, Sec. 13).
       Listed.
   * - L4
     - The replica's forward junction bias was never printed and was estimated
       near 0.275 V at cold_high.
     - major
     - The chip bench prints replica_fwd_v, held by the project row
       replica_junction at 0.25 V. Each replica OTA now sees 125 mV.
     - replica_junction and junction rows at five corners (signoff run). The
       replica row fails at cold_high, 0.262 V against 0.25 V (doc/runs.md
       Sec. 8), and at the sf -40 C crossings, 0.253 and 0.262 V (Sec. 9),
       and stays in signoff/pending; four sizing attempts are in Sec. 11.
   * - L5
     - The DAC's LSB reached 2.3% of Gm at the cold, low-MIM codes.
     - major
     - None kept. The base stays at 19 units with a 10/21.5 uA unit. The step
       at each corner's code is tabled (1.52 to 1.62% at the three corners
       below code 21), and a base of 30 units was tried: it holds 1.5% from
       code 10 up but leaves no span for the cold, low-MIM crossing, and six
       binary bits with this top give at least 2.0% there (doc/runs.md
       Sec. 7). Bases of 26 and 23 units were tried as well (Sec. 7): the
       first leaves too little Gm below that crossing, the second about 1.6%
       at fast_hot.
     - signoff/pending (dac_lsb).
   * - L6
     - idd_ma counted the bench's load OTA.
     - minor
     - The load and its bias run from a supply of their own.
     - supply_current at typical (signoff run).
   * - L7
     - fs and sf had tt well-diode multipliers, xschemrc needed $PDK, and a
       missing symbol passed the netlist rule.
     - minor
     - Kit multipliers in scripts/header.sh, a sky130A default, and a netlist
       rule that fails on 'IS MISSING'.
     - make netlist; doc/notes/xschem_missing_symbol.md.
   * - L8
     - The force-pin run asked for 0.1% between 10 ohm and 1 kohm.
     - minor
     - A datasheet condition: the code holds with the force pins driven
       through up to 300 ohm.
     - ``make -j3 r1`` at typical (doc/runs.md, Sec. 1), quoted in the
       datasheet's operating conditions.
   * - L9
     - Five corners raise the CI time.
     - minor
     - Faults on the OTA bench and on LVS, which take seconds; the chip
       transient stops at 76 us. Merging the extraction's parallel fingers and
       writing the DAC's arrays as mult = N took one chip run at typical from
       697 to 211 CPU-seconds with the same figures, but changes every seed's
       mismatch draws, and was reverted until the node common mode is fixed
       (doc/runs.md Sec. 12).
     - CI time recorded in the README; chip_cpu_time and ci_time in
       signoff/pending while either misses.

4. Review of the five-corner circuit
====================================

The five-corner circuit was run beyond CI from both rails, at other codes
and with vcm moved, which gave cases M1 to M8. A check of the revised plan by
hand gave N1 to N5. The table gives the cases that the common-mode loop
answers, and M5, as they stand in this design. M3 and M6 to M8 are answered
in Sec. 5, and N1 to N3 in Sec. 6. Figures named "schematic sweep" are from
benches/cm_recover.sp, benches/cm_static.sp and benches/cmfb.sp on the
schematic OTA at the five locked corners and the 13 crossings (doc/runs.md,
Sec. 19).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The ladder latched with every node near vdd at sf, -40 C, 1.62 V, at
       every code, from the rail and after an input overload, because each
       later OTA's pair starves and its load holds the next node high.
     - blocking
     - Each OTA has a common-mode loop whose pull-down does not depend on the
       pair: NMOS triodes on the outputs against triodes on vcm, a detector
       current derived from vcm, an error node z and NMOS sinks on both
       outputs that can take over 100 uA, with 0.2 pF Miller capacitors from
       the outputs to z. From either rail every node is back within 0.02 mV
       of its static value 10 us later at codes 0, 20 and 63 at all 18
       corners (schematic sweep).
     - cm_recover (worst_cm_mv at most 20 mV from vcm, recover_mv at most
       10 mV from the static value) at the five corners in CI; both decks at
       every crossing in make crossings (doc/runs.md, Sec. 20).
   * - M2
     - The static node common mode followed the code (53, 5 and 36 mV from
       vcm at codes 0, 15 and 63 at typical) and barely followed vcm, so
       vcm at 1.15 or 1.25 V failed the start-up band.
     - major
     - The loop's gain sets the node common mode to the detector's balance.
       The loads carry 25% over the mirror so that the sinks always have
       current to take. Within 4.8 mV of vcm at every code from 0 to 63 with
       vcm at 1.15, 1.2 and 1.25 V at all 18 corners (schematic sweep), and
       4.5 mV at the five corners on the extracted OTA.
     - cm_static row (at most 10 mV) at the five corners in CI and at the
       crossings; chip runs with vcm at 1.15 and 1.25 V (doc/runs.md,
       Sec. 22); the static common mode over mismatch seeds (Sec. 21).
   * - M4
     - CI took 41 minutes 30 seconds on one machine, set by 15 chip runs of
       about 12 CPU-minutes each.
     - minor
     - The extraction's parallel fingers are merged with summed junctions,
       and the DAC's arrays are single instances of mult = N. One chip run
       takes about 4.5 CPU-minutes at typical (signoff sim, extracted OTA).
     - CI's wall time and CPU-minutes on a clean clone (doc/runs.md,
       Sec. 23).
   * - M5
     - signoff/ota.toml judged the drawn OTA at three of the five corners.
     - minor
     - The five corners of the filter's limits.
     - signoff run signoff/ota.toml.
   * - N4
     - A sink set by triode devices alone rises only about 1.4 times over its
       quiescent current, too little to pull a latched node down within the
       supply current.
     - major
     - The sinks are driven from z, which swings to either rail, so their
       current runs from about 3 uA at rest to over 100 uA. The triodes only
       sense. Supply current 1.05 mA at typical.
     - cm_recover at sf, -40 C, 1.62 V (make crossings); supply_current at
       typical.
   * - N5
     - A level-shift loop would move the followers' pole with their current,
       unseen by the replica.
     - major
     - No level-shift loop. The followers keep their two bias units from
       nbias, scaled by the DAC.
     - fc_error at cold_high and hot_low (signoff run).

5. Review of the calibration and the model
==========================================

The cases of the five-corner review that the common-mode loop left open are
answered below as they stand in this design, with the split input stage and
the OTA of Recorded runs, Sec. 31. N1 to N3 are answered in Sec. 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M3
     - make yield drew each OTA's Gm spread with the bias DAC's devices
       inside, independently for every OTA, while one DAC feeds them all.
     - major
     - Each OTA's local spread is taken from the lone-OTA bench, which
       leaves the DAC's unit cells out, and the DAC's own spread is drawn
       once a chip for the ladder and the replica alike.
     - make yield beside make mismatch SAMPLES=30 in one table (Recorded
       runs, Secs. 30 and 33).
   * - M6
     - The datasheet gave ibias and vcm as typical values only.
     - minor
     - Chip runs with ibias and vcm moved at the corners that bind them
       give the ranges over which every locked row holds.
     - the datasheet's operating conditions, from the runs of Recorded
       runs, Sec. 33.
   * - M7
     - The two passes differed by up to 15 codes in CI's ten seeds, so
       cal_fail was asserted on a part within its limits.
     - major
     - benches/cal_offsets.sp measures the comparator's and the replica's
       offsets apart over 30 seeds. The replica's is the larger (7.6 mV
       against 3.9 mV rms on the final OTA) and is spread over every device
       group of the OTA, so it was not reduced. cal_fail's threshold is set
       from the offsets' spread at 25 codes, while a stuck comparator still
       rails a pass.
     - make offsets SAMPLES=30 (Recorded runs, Secs. 29 and 35); code_a and
       code_b of the 30-seed run (Sec. 33); sar_tb's stuck and spread cases.
   * - M8
     - The model's own search ended codes away from the chip's where its
       fixed-code cut-off agreed.
     - major
     - The replica balance takes each replica OTA's input common mode, the
       hold nodes' common mode, the switched capacitors against the ramping
       hold capacitor and the output conductance on the mean hold voltage,
       and the ladder takes each OTA's output conductance at its node's
       common mode.
     - model_cutoff row at the five corners in CI; the model's and the chip
       bench's calibrated cut-off at the five corners and the 13 crossings
       in one table (Recorded runs, Sec. 32).

6. The 500 kHz mode
===================

N1 to N3 came from the check by hand of the plan's section on the second
cut-off. The table gives each as it stands in the design with the bw pin,
where every OTA is two identical halves and the replica balances against
half of C_sc on half of C_h. Runs are on the extracted halves and are listed
in doc/runs.md, Sec. 37.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Scaling the DAC's unit current by 0.5 to 0.6 halves Gm only at about
       a quarter of the current, because the pair is near strong inversion;
       the search would run to code 0 at cold, low-MIM crossings and the
       replica's large-signal term would triple.
     - blocking
     - Each OTA is two ota_half cells; with bw high the second half's tail,
       loads, followers, mirrors and common-mode loop are off. The halves
       share the error node z so that the common-mode loop keeps its phase
       margin (doc/notes/bw_cm_loop_margin.md). Gm in the 500 kHz mode is
       0.500 of Gm at 1 MHz at codes 0, 20 and 63 (OTA bench, no mismatch),
       and both modes calibrate to code 20 at typical.
     - ota_gm_ratio rows and the bw_* rows of chip_bw at the five corners in
       CI (doc/runs.md, Sec. 38.3); make crossings BW=1 at the 13 crossings
       (Sec. 38.4); make mismatch BW=1 SAMPLES=30, stopped at the bench's
       offset check (Sec. 38.5); the bw_half_left_on fault.
   * - N2
     - With C_sc's halves in antiphase, keeping one half would leave an
       uncancelled ramp at the strobe, about -11% of Gm.
     - wrong for the design as built
     - Both halves charge in phi1 and dump in phi2. Half B's phases pass
       through a NAND gate with full, so in the 500 kHz mode half A alone
       switches, on the same phases as at 1 MHz.
     - bw_fc_error at typical in CI (chip_bw, +0.52%); the model bench in the
       500 kHz mode (bw_model_agreement, bw_model_cutoff) at the five corners.
   * - N3
     - With half of C_sc and all of C_h each dump moves the hold voltage 0.80
       of the way instead of 0.67, and 12 cycles leave about 7% of the
       previous trial's voltage at the strobe, up to 3 codes of error.
     - major
     - C_h is four 5 pF quarters, and the second pair hangs on transmission
       gates that open with full low, so C_h halves with C_sc and each dump
       moves the hold voltage as at 1 MHz.
     - chip_bw at slow_cold and cold_high in CI (code_a and code_b equal at
       both); make steps BW=1 at ss -40 C and sf -40 C (residual at strobe 12
       at most 0.09 LSB, doc/runs.md, Sec. 37.5).

