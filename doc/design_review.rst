.. ---------------------------------------------------------------------------
..  design_review.rst   findings against the plan and what covers them
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed twice before and during the first cut, and again
after the first cut was measured. Each finding below is a case worked
through the plan or the first cut that broke it, with the fix now in the
design and the test or sign-off run that covers it. Findings R1 to R7 came
from the first review, C1 to C3 from the second, V1 to V8 from the review of
the first cut's results, D1 to D5 from the review of the changed plan
(five corners, mismatch rows, the drawn cells' configurations and the new
budget), and E1 to E8 with E3a from the review of the release at the true
worst case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Start-up ratio and amplitude both scale with tail current times Rp,
       and Rp moves 1.5 to 2 times across corners, so no fixed current meets
       both a ratio of 2.5 at slow_hot and 1.0 V at fast_cold.
     - blocks two rows
     - Amplitude loop (vt_aac) from the detector to the tail. The full tail
       current of 5 mA sets the start-up ratio, the loop holds the amplitude
       near 0.7 V.
     - gm bench at full current (startup_margin), amplitude bench at all 32
       codes, aac bench, every corner
   * - R2
     - At slow_cold and 1.08 V the stack of NMOS, PMOS and tail does not fit
       with 0.13 um pair devices, so the tail falls into triode.
     - blocks amplitude_min
     - NMOS pair at L 0.3 um for its halo-lowered threshold, PMOS pair at
       L 0.13 um and 300 um wide, PMOS wells on TAIL, a 400 um tail.
     - gm bench prints the tail's Vds at every corner; amplitude and
       startup rows at slow_cold
   * - R3
     - The model's block runs leave out the pair, buffer, detector and
       wiring capacitance and the large-signal shift, so code 31 runs 10%
       high.
     - blocks model_agreement
     - Describing-function run of the core at each code's frequency.
     - model bench (model_agreement) at every corner, against the whole
       oscillator with the core extracted
   * - R4
     - Detector followers on the tank's common mode, which falls with
       amplitude, give 25% spread of (DET - DET0) / A across codes. NBIAS
       had no driver.
     - risks detector_linearity
     - Follower gates AC-coupled to VB from vt_bias, a replica follower on
       VB for the zero-amplitude level, which is also the loop's reference.
     - detector bench at every corner
   * - R5
     - One count is 10 MHz against 15 MHz to 19 MHz a code, so about 12%
       of window phases end the search two codes from the best.
     - risks calibration
     - A sixth window counts code+1, and the nearer count wins.
     - logic bench case at 2431.2 MHz and 2448.4 MHz over window phase,
       and the calibration bench (vt_ctrl against the model) at every corner
   * - R6
     - Budgets were per point and never counted; the whole run came to 210
       CPU-minutes.
     - breaks CI on 2 cores
     - Points counted, amplitude points started near their final state.
     - make check prints the CPU time of the whole sign-off run against
       the 93 minute budget. The last two whole runs took 133 and 139 CPU-minutes, so
       the budget is not met and stands in the pending list.
   * - R7
     - trnoise differs from run to run, so t90 moves between runs.
     - flaky row
     - Seeded trrandom kick, sized from the noise of the pair and coil.
     - tests/test_kick.py runs the start-up bench's own kick twice with one
       seed and once with another
   * - C1
     - In test mode DET drives the tester's 10 pF through a transmission
       gate, which moves the detector pole from about 80 MHz toward 7 MHz
       and can make the loop ring. No bench raised ATEST_EN.
     - risks aac_stability
     - A test copy of the followers, their hold capacitor and the replica
       drives the tester, so DET and REP carry no test load. A first fix
       with 20 kohm in series still let the tester's charging current
       move the loop (design failure note "Test outputs loading the
       amplitude loop").
     - aac bench steps IREF with ATEST_EN low and then high, with the
       tester's loads, and reports the worse overshoot
   * - C2
     - t90 taken at the first crossing of 90% passes while the loop
       overshoots, quenches or cycles after it.
     - risks startup_time
     - t90 is the last time the envelope enters the band within 10% of
       its settled value, and the bench fails if the envelope has not
       settled by the end of the run. The tail now starts from zero under
       the loop's control, so the amplitude approaches the band from below.
     - startup bench; tests/test_envelope.py has a quench case
   * - C3
     - Overshoot taken against the settled envelope cannot exceed 20% for
       a stable second-order loop, whatever its damping.
     - row could not fail
     - Overshoot is (peak - final) / (final - initial) of the envelope, the
       worse of a step up and a step down, and the bench fails if the
       envelope does not settle.
     - aac bench; tests/test_envelope.py checks known second-order
       responses
   * - V1
     - At slow_cold (ss, 1.08 V, -40 C, bcs passives) code 0 ran at
       2.3305 GHz against a limit of 2.30 GHz, and at fast_hot (ff,
       1.08 V, 125 C, wcs passives) code 31 ran at 2.6498 GHz. The band
       moves about 14% between these corners.
     - blocks coverage_low
     - NMOS pair cut from 360 um to 240 um, bank MIMs from 6.9 um to
       8.3 um and switches from 10 um to 15 um, which widens the tuning
       ratio to about 1.5. The tune bench gave 2.217 GHz at slow_cold,
       code 0, and 2.908 GHz at fast_hot, code 31 (schematic). The top of
       the band then reached 3.34 GHz, where the buffer lost the divider
       clock (design failure note "Divider clock lost at the top of the
       band"), so the buffer was resized.
     - tune bench at every corner (coverage_low, coverage_high,
       div8_ratio); the drawn pair and bank configurations come with the
       layout
   * - V2
     - The start-up settle test (1% between two 5 ns halves) accepts a
       slow tail. An envelope at 70% of 0.73 V at 60 ns that closes with a
       100 ns time constant reports t90 = 98 ns where the true value is
       170 ns.
     - startup_time can pass wrongly
     - The start-up figure takes its final level from a settled envelope,
       and that case is in tests/test_envelope.py. A faster loop was tried
       and rang at slow_cold, code 31 (design failure note "Amplitude loop
       speed-up rings at slow_cold, code 31"), so the loop's last few
       percent at slow_hot are still slow; that item stands in the
       pending list.
     - startup bench; tests/test_envelope.py
   * - V3
     - The settle gates of tune, pushing and power (2% between two
       envelope windows) pass an envelope still moving by 10 mV, about
       12 MHz at the measured pull of amplitude on frequency. pushing.sp
       started VCTRL from {vdd} rather than its own supply.
     - pushing and coverage can read wrong
     - Each of these benches runs on in 20 ns steps, at most six, until
       two successive 40-cycle frequencies agree within 0.5 MHz, and
       prints no figure otherwise. pushing.sp starts from {supply}.
     - tune, pushing and power benches
   * - V4
     - The loop holds codes 0, 16 and 31 at one amplitude (0.694, 0.691
       and 0.688 V at typ), so a square-law detector would still read
       0.5% against the 10% limit.
     - detector_linearity cannot fail
     - The detector bench steps the reference (85, 100 and 115 uA), which
       steps the loop's setpoint, so each code is read at three
       amplitudes, each against the zero-amplitude level at its own
       reference. DET - DET0 is fitted through zero over all nine points.
       At slow_hot the amplitudes ran from 0.64 to 0.84 V and the error
       was 6.0% (schematic).
     - detector bench; tests/test_figures.py has a square-law case
   * - V5
     - The phase-noise estimate used a typed amplitude (0.65 V) and the
       devices' noise at full tail current.
     - stretch row read wrong
     - The bench runs its own transient to the regulated state, takes the
       amplitude and VCTRL from it, and holds VCTRL there for the
       operating point of .noise and .ac.
     - phase_noise bench
   * - V6
     - benches/tank.inc was a hand copy of vt_core that differed from it
       (no 10 fF on DET, first divider unloaded, ideal VTUNE, ATESTP and
       ATESTN shorted), and the 32-code amplitude rows were judged on it.
     - rows judged on another circuit
     - tank.inc is deleted. Every bench includes spice/valtank.spice, and
       vt_core has sense ammeters in series with the pair for the gm and
       phase-noise benches.
     - every bench
   * - V7
     - The measurements written inside the decks had no tests: the
       pair/rest split and sign of gm.sp, the loaded Q and Leeson formula
       of phase_noise.sp, the frequency from zero crossings, the count
       bits of count.sp. envelope.py accepted a truncated wave.
     - a wrong figure could pass
     - Known-answer tests run each deck's own lines on an ideal stand-in
       (tests/cases), and envelope.py rejects a file that ends before the
       run's stop time.
     - tests/test_decks.py, tests/test_envelope.py
   * - V8
     - Documents said more or other than the design: the tail's start,
       the code sense, the regulated amplitude, the tail's Vsd at
       slow_cold, the README on calibration, plots stamped with a build
       folder. Every schematic pin was an iopin, and vt_tail.sch opened
       as twelve unconnected devices.
     - misleads a user
     - Texts corrected against the runs named beside them, pins given
       their directions, vt_pair and vt_tail drawn with wires (the netlists
       are unchanged but for their pin comments), plots stamped with the
       run's commit.
     - netlist comparison before and after; datasheet
   * - D1
     - A drawn cell's extraction is simulated in place of its schematic, so
       the planted tail fault (patched into the schematic only) stops
       moving startup_margin once the tail is drawn, and the faults check
       fails.
     - breaks CI at the first drawn cell
     - Circuit faults go into cells that stay schematic, or their patch
       changes the layout script as well.
     - the faults check of every configuration; the tail is not drawn
       yet
   * - D2
     - The simulation budget left out the fault reruns and the second
       extraction, and gave the model benches too little.
     - breaks CI on 2 cores
     - Budget rebuilt per point: 150 CPU-minutes without the model and the
       flow, 190 in all.
     - the CPU time that make check prints; over budget, it stands in the
       pending list with its figure
   * - D3
     - Drawing the core could use the whole CPU budget, leaving the model
       and the flow nothing.
     - breaks CI at the last change
     - The change that draws the core is held to 150 CPU-minutes.
     - the CPU time printed at that change
   * - D4
     - The gm bench drives the tank differentially, so a capacitance-only
       extraction of the tail cannot move gm_ratio.
     - row cannot fail
     - The tail's own row is startup_time at code 0, the pair's and the
       bank's coverage_high.
     - the drawn cells' configurations, which come with the layout
   * - D5
     - With slow_cold at bcs passives the top of the band is above 3 GHz
       there, and DIV8 was read only at code 16.
     - risks calibration on silicon
     - The project's row div8_ratio holds DIV8 times 8 against the tank's
       frequency at code 31, VTUNE = VDD - 0.1 V, at every corner. It
       found the buffer failing at 3.34 GHz at slow_cold (V1).
     - tune bench, row div8_ratio
   * - E1
     - The corners held the coil at typical metal. With TopMetal2 and
       TopMetal1 at the process specification's maximum sheet resistance
       the coil's Q at 125 C fell from 10.8 to 8.7, and startup_margin at
       slow_hot fell from 2.93 to 2.458.
     - misses startup_margin
     - Every corner carries rsq_tm2 and rsq_tm1, and every metal resistance
       of the coil model (turns, underpass, crowding and skin loops, and
       the tank run to the core) is written on them. The tank run's
       inductance, the gap at the ports, the jog at the crossover and the
       skin effect are in the model. The tail diode's limit was raised from
       100 to 400 uA and the loop control device was widened, for more
       start-up current where the tail runs out of headroom.
     - tests/test_coil.py (resistance against rsq_tm2 and rsq_tm1, each
       added element against an independent formula); gm bench at every
       corner with the corner's coil; row startup_margin_target
   * - E2
     - The gm and aac benches held VTUNE at VDD/2. At slow_cold, code 31,
       VTUNE = VDD - 0.1 V, with the minimum metal, the loop overshot by
       23.6%.
     - misses aac_stability
     - The gm bench takes the worse of VTUNE = 0.1 V and VDD - 0.1 V at
       every code. The aac and startup benches run code 0 at 0.1 V and
       code 31 at VDD - 0.1 V.
     - gm, aac and startup benches; rows aac_overshoot_target and
       aac_settling
   * - E3
     - The loop's gain followed the tank's parallel resistance, so the
       compensation that was stable at the highest resistance was slow at
       the lowest.
     - misses aac_stability, keeps loop_settling open
     - The loop control device runs undegenerated in weak and moderate
       inversion, so the tail current grows nearly exponentially with
       VCTRL and the plant's gain follows the amplitude rather than the
       resistance. The compensation is 2.0 pF with a 6 kohm zero. The
       spread left over (slow settling at the hot corners, code 0, where
       the tail is near its headroom) is recorded in the design failure
       note "Amplitude loop gain over the band".
     - aac bench; rows aac_stability, aac_overshoot_target, aac_settling
   * - E3a
     - With EN low the loop wound its output up to the rail, so EN rising
       started the tail at full current: the envelope peaked at 1.28 V at
       fast_cold, code 31.
     - risks amplitude_max and startup_time at a mode change
     - A switch in vt_aac holds VCTRL at a start level VPRE (a tail near
       0.25 mA) while EN is low, and a floor keeps it there or above after
       a supply ramp, so both starts begin from the same small current.
       The start from EN still peaks above 1.0 V at the fast corners
       (design failure note "Wound-up start from EN").
     - startup bench, second run from EN with the operating point taken
       with EN low; rows en_start_peak (open) and startup_time
   * - E4
     - The model's loop and envelope time constants were fixed at 2 ns and
       1 ns, where the transistors' loop settles in tens of nanoseconds,
       so the calibration bench never saw the amplitude settle after a
       code change.
     - weakens calibration
     - tau_env and tau_loop are fitted at each corner from a transient of
       the core with its loop free after a step of the drive, and gm_max
       is set at twice the gain needed at rest, where the loop keeps its
       gain (design note "valtank VCO model", design failure note on the
       model's loop gain). An IREF step also raises the tail current at
       once, which the model has no path for, so there it settles more
       slowly than the transistors (70.9 ns against 27.8 ns at typ).
     - model bench; calibration bench; datasheet section 8
   * - E5
     - The calibration bench set each level to -1 before its measure and
       read -1 as a logic 0, so a failed measure could pass as a valid
       bit.
     - row could pass wrongly
     - A level that was not measured, or lies outside the rails, fails
       the run.
     - tests of the calibration bench's reading (tests/cases/calibration)
   * - E6
     - Three slips passed every logic testbench: a one-stage vt_sync,
       test_mode reaching code without its synchroniser, and an edge
       counter that saturates at 511. tb_search's reference model took a
       count that was valid on the edge of a new cal_start into the new
       search, which the design rightly ignores.
     - logic faults unseen
     - tb_latency raises and lowers test_mode and rst_n at five offsets
       from the reference edge and checks that code, atest_en and
       ctest_en change together on the edge that the two-stage
       synchroniser gives. tb_counter reads 640 at 800 MHz in the long
       window. The reference model takes its start from cal_start through
       the specified synchroniser and drops the count on that edge. The
       three slips are planted as faults (design failure note "Logic
       testbenches passed three RTL slips").
     - logic bench; faults sync_one_stage, test_mode_unsynchronised and
       counter_saturates_511
   * - E7
     - The sign-off took 361.5 CPU-minutes, about three hours on two
       cores, past CI's 120 minutes.
     - breaks CI on 2 cores
     - The start-up bench's noise is held for 100 ps in place of 10 ps and
       each start runs until it has settled, the aac bench is 60 ns
       shorter, and the model's fit is cheaper. The bank with the units of
       each bit joined is built and tested against the full extraction,
       but signoff takes only a netlist that matches the schematic, so it
       is not simulated (attempt cpu_budget-4). The budget is still not
       met.
     - the CPU time that `make check` prints, against 190; pending rows
       cpu_budget and bank_units_joined
   * - E8
     - IREF's pin follows VDD, so a low-resistance reference moves IREF,
       the amplitude and the frequency with the supply.
     - pushing row depends on the reference
     - The datasheet asks for 1 Mohm or more at IREF.
     - pushing bench, IREF beside 1 Mohm
