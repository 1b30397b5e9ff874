Design review
=============

The plan was reviewed against the requirements before design work started, and a second review of the plan added four cases (S1 to S4). A review of the first landed design added the L rows, L1 to L14, a review of the third landing L15 to L20, a review of the whole-range landing L21 to L24, a review of the model landing L25 to L28, and a review of the search race through stage 1 G1 to G8, each with the state of its repair. Each row gives the failing case, its severity, the fix carried into the design and the test or run that covers it. The status column says whether that test or run exists in this revision. Rows whose covering run is not built yet are also listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - Search and lock detector read the line delay only modulo T. At ss and 1200 MHz the search keeps a slow band, and the loop locks at D = 2T with lock asserted.
     - blocker
     - Each search decision is a race through an empty line, sampled with zero offset at the next ph0 edge. A harm sample (ph3 at ph0) gates lock. A band write goes through hold, quiet line and release.
     - retime has the run/lvl gate, the zero-offset sign sampler and harm (timing bench, schematic, tt). The logic bench has the cases at 1200 MHz on ss tables, a reference above band 0 and a band write across two or more bands while locked (band 2 to band 0 on the tt tables of the re-placed ladder), around the C++ model whose samples come from edge times, built (results in the datasheet).
   * - R2
     - The PFD's reset overlap meets a pump whose switches never conduct together, so small errors deliver no charge (dead zone 9 to 15 ps at ss), and full pulses in turn cost current mismatch.
     - blocker
     - With s high only the non-overlapping parts drive a small LVT-driven switch path. With s low DN is delayed by To of at least t_rst + 10 ps and the currents match within 5%. The off leg's drain is held at Vc.
     - pump bench (dead zone in both modes, Iup against Idn), built, tt. Loop bench static phase and ripple rows, built, pending where unmet.
   * - R3
     - The spread of g did not close (about 3.6 against the allowed 2.4), with g at 0.24 for cscale 1.15 in band 0.
     - blocker
     - A switched-capacitor reference sets Icp = N·Cref·Vref·fref, so g follows Cref/C and the line's log-slope only. Band capacitors are kit transistors.
     - model bench g_min and g_max for each direction at tt, ss and ff, built (0.286 to 0.466 on the g from the pump's charge slopes). The crossings with cscale 0.85 and 1.15 are a make target, not built yet.
   * - R4
     - A search biased by half the window, unequal band steps and no room for the 2% relock step.
     - serious
     - Zero-offset decisions, thermometer band capacitors of 0.30, 0.39 and 0.51 times the band-0 load (equal steps of 1.30, sized at ss), and the lock timeout instead of a bracket check.
     - dline bench prints each band's slow-side and fast-side margins at every corner, built. The model bench sweeps either side of every band boundary with both 2% steps, built.
   * - R5
     - The lock window was centred on the samplers' capture point, so a loop locked 3 ps late never asserted lock at tt, and at ss even a perfect lock fell outside.
     - serious
     - Data and clock of every sampler pass through the same kit buffer pair, and the window is placed against the PFD's lock point including setup, with edges at least 14 ps from it.
     - timing bench prints the window edges against ph0 at tt, built. The model bench takes the edges at its own corner from the retime bench, built.
   * - R6
     - A narrow window alone drops lock on jitter many times a second.
     - serious
     - Lock is asserted on the narrow window and dropped after four samples outside a wide window of at least 40 ps half-width.
     - timing bench prints the wide window, built. The check against five sigma of ph8 jitter needs the jitter bench, not built yet.
   * - R7
     - The steering mode s can change inside a pump pulse, or cycle between two lock points near Vref.
     - serious
     - s is latched on the falling edge of ph0 and frozen while lock is asserted. The comparator has at least 35 mV of hysteresis.
     - cp_steer holds the latch and freeze, built. The make-target loop run with the lock point within the hysteresis of Vref is not built yet.
   * - R8
     - A phase-step comparison cannot see a factor of two in g, because the step passes straight through the line.
     - serious
     - The difference is divided by the transistor loop's first correction, for a phase step and a 2% frequency step.
     - loop bench model_error_pct, not built yet (needs the model).
   * - R9
     - End taps and alternate taps were driven and loaded unlike the others (about 9 ps on ph7).
     - serious
     - Front and tail dl_cells, identical loads on ph0 to ph8, complements from outn, identical buffers towards the PFD and retime.
     - vcdl carries the equal loads, built. The spacing bench's systematic part is not built yet.
   * - R10
     - The jitter bench and the loop deck were far over the CI budget.
     - serious
     - Phase loads are kit inverter inputs, kicks go on a few nodes and are shifted by k·T/8, and the CPU time of each run is measured.
     - CPU times of the loop, dline and one kick transient at tt are in the datasheet, measured. The loop deck took 1580 s of CPU at tt (loop bench, CI run on a clean clone), under the 30 minutes that would call for the two-run form, so that form is not prepared.
   * - S1
     - The PFD released in the same logic cycle as run pairs each ph0 edge with its own delayed copy, gives UP for about D every cycle, and runs Vc to vdd.
     - blocker
     - retime releases start (start_r) on the ph0 falling edge that follows the first ph0 rising edge at which start is high. The loop bench takes the same path.
     - timing bench prints start_r against ph0, built. The loop bench releases through start_r, built. The model releases at the same edge, built.
   * - S2
     - The sign sampler runs every ph0 edge, so the logic can read 1 a period later for D between T and 2T and release the loop in a band that cannot reach T.
     - blocker
     - retime captures sign only at the first ph0 edge after lvl_r rises and holds it until lvl falls.
     - timing bench with D of 0.9T, 1.2T and 1.6T after lvl rises, built, tt.
   * - S3
     - A band that runs out keeps lock asserted with ph8 up to 40 ps off, because lock is dropped only on the wide window.
     - serious
     - Lock is also dropped after eight consecutive logic samples with win_in low. A 2% step leaves the narrow window for three reference cycles at most, so it does not trip this.
     - logic bench end-stop cases, periods taken from the tt tables: with ph8 resting early between the narrow and the wide window, lock drops 36 cycles after ph8 leaves the narrow window (between 28 and 48 required); beyond the wide window it drops after 23 (32 allowed). The drop also passes in tb/ctrl_test.sv.
   * - S4
     - The jitter estimate left out noise on vbn, vbp and Vc, which moves all stages together and adds linearly along the line, and it was taken at 1200 MHz only.
     - serious
     - The jitter bench adds kicks and device noise for vbn, vbp and Vc (with cp_ref and the pump), summed coherently over the stages, and reports the worse of 600 and 1200 MHz as rj_ps.
     - jitter bench, not built yet.
   * - L1
     - The whole-loop deck stopped with a time step too small at a 5 ps maximum step under every solver setting, which hid whether the loop locks.
     - blocker
     - Every transient runs with a maximum step of 1 ps under one setting with default tolerances (trap), and the IP's decks hold no kit cell (L13).
     - loop bench at tt runs to its end and locks, built and met (lock_typical). ss and ff run in CI.
   * - L2
     - cp_bias_src's clamp gate was on a net that is not a port, held at 0 V by the shunt, so Iup fell at low Vc.
     - blocker
     - vref is a port of cp_bias_src and is wired in charge_pump.
     - electrical rule check in `make test` over spice/, with a planted floating gate in tests/cases that it must reject, built. Pump bench at tt rerun (Iup 135.5 µA at Vc = 0.12 V).
   * - L3
     - The pump's bias amplifiers took their outputs from the input pair's drain, so at ss Iup fell 27% at the top of the Vc window and Idn 15% at the bottom, and the static phase error of the delayed mode rose to 8 to 15 ps there.
     - serious
     - Each amplifier has a mirror output stage, the core devices and replicas are 40n, the core switch is sized for a small drop at the window's edges, and the amplifiers' compensation settles within a cycle.
     - pump bench prints Iup and Idn at eleven Vc levels over the window, built. Within 5% of each other and of Icp at tt, ss and ff (worst 4.6%, Idn at the top at ff), pump bench runs at each corner of this revision, schematic.
   * - L4
     - cp_ref's servo output bottomed at ss and 1200 MHz, so Iref was 0.71 of Cref·Vref·fref and Icp grew 1.51 times from 600 to 1200 MHz.
     - serious
     - Wider source pair under cascodes, switches that charge and empty Cref within each phase, a less degenerated servo and larger filter capacitors.
     - pump bench prints Iref/(Cref·Vref·fref) at 600 and 1200 MHz, built. 0.98 to 1.03 at tt, ss and ff, pump bench runs of this revision, schematic.
   * - L5
     - A clamp on dl_bias's control current flattened the delay near vsearch, so the delay's log-slope over the part of a band in use changed about eightfold and g ran from 0.1 to 1.2.
     - blocker
     - The clamp and the floor device are gone. The control current is a square-law lvt input with its source at ground, with a floor of two long rvt devices and a small vc-gated subtraction that acts only below the used part. The pump's core copies 1.1 times Iref, and Cref sets the gain.
     - model bench g_min and g_max for each direction at tt, ss and ff from the block tables of the same corner, built. See the figures in the datasheet.
   * - L6
     - With s high, cp_steer hands the switch a pulse exactly as wide as the error, through three gates, so errors of up to 12 ps at tt and 20 ps at ss deliver no charge.
     - serious
     - Open. A changed plan that always delayed DN and removed the direct mode was found unfit (P1 to P5 below). The order steering that followed (Q1 to Q8 below) was built and withdrawn, because the pump's charge depends on the pulse order. The model now applies the s-high dead zone where cp_cmp selects it, below vref, which the loop at 900 and 1200 MHz never reaches.
     - pump bench prints the dead zone in both modes at every corner, built. Unmet with s high: no pulse up to 10 ps at tt, 14 ps at ss and 8 ps at ff, and pulses as narrow as the error beyond (model benches of this revision). None with s low.
   * - L7
     - Band 0 was 852 ps at vsearch at ss, slower than the 833 ps period at 1200 MHz.
     - blocker
     - Faster cells (8-fin starving devices and switches, 16-fin pmos starving devices) with the control current unclamped, and vsearch at 0.60 vdd.
     - dline bench at tt, ss and ff, built. Band 0 is 727 ps at vsearch at ss, so the loop starts 107 ps from lock there.
   * - L8
     - The dline bench ended each sweep two nominal periods after its last launch, so the slowest flights at ss arrived after the run had ended.
     - serious
     - Each band first runs one edge with vc at the bottom of the sweep, and the fill, hold, sweep reference and end of the run follow from that flight. The bench counts launches and fails when one has no arrival.
     - dline bench at tt, ss and ff, built, every flight arriving.
   * - L9
     - ref_buf's complement path was a resistor against the true path's inverter, so the refp and refn skew moved over corners (1.44 ps at ss, read on both edges).
     - serious
     - An always-on pass gate matched to the first inverter's delay.
     - clockout bench at tt, ss and ff, both edges (0.25, 0.17 and 0.39 ps), run outside CI since no row uses that bench.
   * - L10
     - The measurements refused a time point written twice and accepted broken edge trains (a missing reference edge, a swallowed feedback edge, a missing tap edge) with plausible figures.
     - serious
     - Repeated time points are accepted. A reference interval away from the period, a cycle without exactly one feedback edge within half a period, and a chain that skips a tap or lacks ph8 each fail.
     - C++ tests with known answers for each case, built, run by `make test`.
   * - L11
     - A retry ladder of solver settings hid which setting made a figure and tripled the time of a failing bench.
     - minor
     - One setting, stated in bench/common.sh and used by every deck.
     - every bench, built.
   * - L12
     - Decks were written by shell and awk, and retime by a generator, with one stock reason on most devices.
     - minor
     - Every bench is a plain deck (bench/NAME.cir, and for dline, pump and kick a few decks each) that a short wrapper includes after the corner's header and netlist, writing only .param lines. retime is written by hand, with its flops as subcircuits in the same file and a reason beside each size. The generator is gone. The measurements split out of the dline and pump wrappers (launch count, sweep sizing, cycle means, reference ratio, per-level currents, dead zone, switch pulses) have known-answer tests in `make check`.
     - retime bench at tt, ss and ff gives the same window edges, release, sign and launch figures before and after. dline and kick at tt before and after agree to the printed digits except line_power_mw (0.007%) and the last digit of 11 of the 53 rows of the model table (build/sim/h5_dline_before_tt and h5_dline_after_tt). The plain pump decks run in the model benches at tt and ss of this revision.
   * - L13
     - The kit cells' extracted wiring made the loop deck four to five times slower and less robust, while bare devices alone ran the line about 110 ps fast.
     - serious
     - The phase loads, retime's inverters, cp_steer's mode flop and the bench loads are the project's own devices at the kit sizes, with each kit input pin's extracted capacitance beside them.
     - loop bench CPU time at tt in the datasheet; retime and pump benches rerun at tt with unchanged window edges and mode latching, built.
   * - L14
     - The loop overshot and changed sign three times after release, correcting a cycle late while g near the bottom of the window was high.
     - serious
     - The bias nets settle within a fifth of a period (vbn 112 ps, vbp 149 ps at ss), g is held between 0.25 and 0.6, and the model holds one cycle of latency.
     - loop bench at tt, ss and ff, built: each corner approaches lock from one side without changing sign (errors in the datasheet). The comparison with the model on a phase step (model_error_pct) is not built yet.
   * - L15
     - At ff below about 775 MHz the detector was released on the ph0 falling edge after the ph8 edge it should take, so it paired each ph0 edge with its own delayed copy and the loop ran to minimum delay (loop deck at ff, 600 MHz, band 3, D = 729 ps).
     - blocker
     - retime samples start on the ph0 falling edge and passes it on the rising edge, so start_r reaches the PFD a few gates after a ph0 rising edge, and the first comparison takes the ph8 edge launched with that edge for any D between the release delay and T. Releasing the PFD's reset while pb0 is high does not fire its ref flop, because that flop's first node charges only while ref is low. The model's detector is released the same way, at the first ph0 edge with start high plus the retime bench's release delay, and then pairs each ph0 edge with the oldest ph8 edge that arrived after the release.
     - retime bench start_r_after_ph0_rise_ps, 49.3, 69.0 and 36.8 ps at tt, ss and ff (schematic, 600 MHz within 0.07 ps), built. The loop bench at 600 and 1200 MHz at every corner releases through retime (figures in the datasheet). The model's release is built, with unit tests of D over and under the release, D between the release and T plus the release, the harmonic D − 2T and a reset on start falling (tests/model/test_model.cpp).
   * - L16
     - At the low end of the range the lock point lay under the comparator's lower trip (Vc 0.307 to 0.345 V at ff from 600 to 750 MHz), so the loop locked in the masking mode and its static phase error was the dead zone, 8 to 12 ps.
     - serious
     - Of the two courses, the ladder and vsearch were placed so that every lock point from 600 to 1200 MHz at every corner lies in the delayed mode, rather than a rebuilt masking mode, because the order steering that would have removed the dead zone failed on the pump bench (Q8) and sizing the masking path alone traded its first points against its far points (pump charge slope attempt 3). vsearch moved to 0.76 vdd and the band steps to about 1.5 at vsearch, with Vref kept at vdd/2 since it also sets cp_ref's current. The comparator still selects the mode from Vc.
     - dline bench lock_vc_at_600, _750, _900 and _1200 and the lowest lock point of each band at tt, ss and ff, built: every lock point lies 100 to 167 mV above Vref, the lowest at ss and 1007 MHz in band 0, and at least 31.2 mV above Vref plus half the hysteresis plus three sigma of cp_cmp's offset, which the bench checks (L23; CI run of commit 02fe124). The model bench prints each case's mode, and no case locks or relocks in the masking mode (masking_locks = 0 at every corner). The loop bench's static phase at 600 and 1200 MHz at every corner is in the datasheet. The masking mode's dead zone itself stays (steering_dead_zone in signoff/pending).
   * - L17
     - The pump's charge per ps of error was 0.59 to 1.39 of its held current, so the g rows did not describe the circuit.
     - serious
     - The pump bench measures the charge against error in both modes from 0 to ±40 ps (and ±192 ps) and prints the slope per mode and direction against Icp, the worst single point and the overlap cost, in cuatro_measure. The model bench takes g per direction from those slopes and the delay table's local log-slope (a 10 mV centred difference on a monotone cubic through ln D). cp_ref's servo ripple, which put the pulse current 20 to 40% under the held current, is filtered by two RC sections before the bias copies. N·Cref was not re-centred, since g's span with the filter (0.286 to 0.466) already sits inside 0.25 to 0.6 with its middle at 0.376, and a re-centred Cref of 58 fF before the filter made the model's relock at ff 13 cycles (gain attempt 3).
     - pump bench at tt, ss and ff (schematic, CI run of commit 58296f2): delayed-mode slopes at 1200 MHz 1.017 / 1.090, 1.042 / 1.280 and 0.960 / 1.016 (up / down), built, and at 600 MHz since L22. The model bench's g, built, meets gain_low and gain_high at every corner (datasheet). Open: the ss DN slope and the single errors near −4 ps, where about 2.5 ps of UP is lost whenever DN leads (pump_charge_slope in signoff/pending, attempts 1 to 5). A cp_steer repair of that loss, with a 12-stage lvt To chain, holds every delayed-mode slope within 10% on the pump bench at tt, ss and ff, but has not been through the loop and model benches and is not in this revision (attempt 5).
   * - L18
     - The model's latency and pump are fitted, not derived, so it cannot match the transistor loop within 20%.
     - blocker
     - Each launch's delay is the sum of the stage delays at the bias each stage sees, the bias follows Vc with dl_bias's time constants (bias step deck), Vc steps at the pump charge's measured centroid by the charge from the pump bench's table against error, and nothing is fitted to the loop's response. The loop bench compares the model with the transistors on a 5% phase step at 1200 MHz at every corner, under cuatro_ctrl, each from its own settled phase.
     - built, row not met at ss. loop bench model_error_pct 3.56% at tt, 29.16% at ss and 9.18% at ff (LOOP_FREQUENCIES=1200 runs of commit 4050dfa; the CI figures are in the datasheet). At ss the model puts about 0.81 of a correction into the next comparison where the transistors put about 0.63. Moving the charge's timing by the detector's delay on the line's own taps, or by the detector and pump measured together on them, brings ss to 25.7% (attempts 5 and 6), so cuatro:spec:model_agreement stays in signoff/pending.
   * - L19
     - The ladder was sized at ss alone: at ff band 3 served 600 to 1200 MHz, cold start at 600 MHz started 677 to 943 ps from lock, and two-flop synchronisers on retime's samples cost 12 reference cycles.
     - serious
     - The bands are placed for the spread of tt, ss and ff together (band capacitors of 9, 10 and 13 fins at 200 nm behind their switches), so that the search picks bands 1 to 3 at tt, 0 to 2 at ss and 2 to 3 at ff over 600 to 1200 MHz, each locking near vsearch. retime's samples go into the logic through one flop on clk_div, since the retime bench shows each sample stable across the logic's setup and hold (DFFHQNx1 at its slow corner, 55.7 ps setup and 69.3 ps hold) with at least 216 ps of setup and 456 ps of hold margin at every corner at 600 and 1200 MHz.
     - dline bench band_at_600 to band_at_1200 and lock Vc at every corner, with at least 14.0% of fast-side margin for the 2% step, built. The model bench locks from cold within 48 reference cycles and relocks within 7 at every corner. retime bench sample timing against clk_div at tt, ss and ff, built.
   * - L20
     - CI took 320 minutes of CPU on 8 cores, so it cannot land on a machine of 2 cores within 120 minutes.
     - blocker
     - A CPU budget of 200 minutes for the whole CI, with a ceiling per bench (L21).
     - open (ci_cpu_budget in signoff/pending), with L21.
   * - L21
     - The sign-off cost 358 minutes of CPU on 8 cores. signoff starts every bench of every corner at once, so on 2 cores each long bench would run for about three hours, past its 110-minute time-out. The dline staircases ran twice a corner and made about half of it.
     - blocker
     - The dline bench times single flights at the window's ends and at vsearch on a short deck of the line's front, checked against the whole line within 1% in band 0 at every corner, with no staircase. The model bench makes its own delay table on the same short deck from vsearch down past each band's slowest lock point, with no idle periods. The retime bench is one deck at 1200 MHz with a search of its window edges. The pump decks are driven by bare devices, and cp_ref runs alone at each frequency to preset them. The loop bench starts from preset voltages (Vc at vsearch, cp_ref's nodes from its own short run), lets cuatro_ctrl fill the line for one logic cycle and release it, and stops at the end of an eight-cycle window, or at 1200 MHz 14 cycles after the phase step that follows it. Every bench prints cpu_s.
     - partly met. The CI runs of commits 02fe124 and 58296f2 (8 cores, SIGNOFF OPEN) gave the CPU of each bench a corner in the datasheet, and the whole CI's CPU and wall time there; run by themselves, dline took 314.7 to 472.1 s, model 880.1 to 1024.0 s and loop 2253.3 to 2916.3 s a corner (datasheet, CPU time). No bench is within its ceiling (attempts dline_cpu-1 to -4, model_table_cpu-1, pump_cpu-1 to -3, retime_cpu-1 to -5, loop_cpu-1 to -3). The loop deck runs at 31.7 to 47.1 s of CPU a simulated ns by itself at the 1 ps step (tt to ff, datasheet), so the 600 MHz run's least length is over the loop's ceiling by itself. The specification's two-run form was tried for it at tt (loop_cpu-3): it saved 16% and its ten transistor cycles, started 9.1 ps late of the aimed point, did not settle before their window, so it is not kept (ci_cpu_budget in signoff/pending).
   * - L22
     - The pump's charge per ps of error at 600 MHz is not the 1200 MHz figure (at ss, DN 1.347 against 1.257 of Icp), and the model applied the 1200 MHz ratios over the whole range.
     - serious
     - The pump bench runs its charge sweeps in both modes at 600 and at 1200 MHz, each against Icp scaled by cp_ref's current at that frequency, and prints cp_ref's settling at both. The model takes r linearly in fref between the two and prints g at each end of the range.
     - pump bench inside the model bench at tt, ss and ff, CI run of commit 02fe124: delayed-mode DN ratio 1.090 / 1.280 / 1.016 at 1200 MHz and 1.116 / 1.367 / 0.973 at 600 MHz, cp_ref settled in 12 / 10 / 9 and 7 / 10 / 6 cycles. Model bench g at 600 MHz 0.351 to 0.472 and at 1200 MHz 0.335 to 0.414 over the corners, and gain_low and gain_high met at every corner (0.277 to 0.525).
   * - L23
     - Lock points at the band edges, where the search hands over to the next band, lie closer to the comparator than the four printed frequencies show (95 mV above Vref at ss and 988 MHz in band 0), and the hysteresis was measured only at tt.
     - moderate
     - The dline bench prints the lock Vc at each band's slow edge at every corner beside the four frequencies, runs DC sweeps of cp_cmp for its trips and hysteresis, takes the offset from each device's 10 mV share, and fails when a lock point lies under Vref plus half the hysteresis plus three sigma of the offset.
     - dline bench at tt, ss and ff, CI run of commit 02fe124: least margin 35.3 / 31.2 / 37.8 mV over floors of 0.422 / 0.402 / 0.439 V, hysteresis 42.0 / 36.5 / 41.0 mV, offset sigma 17.0 / 16.7 / 17.1 mV. The lowest lock point is band 0 at 1007 MHz at ss, 0.433 V. The search's own race, through a line quiet for a logic cycle, is not timed by any bench (search_race_delay in signoff/pending).
   * - L24
     - The transistor loop's correction is not one g: it removes a fifth to a third of the error a cycle at 80 to 500 ps and over half near lock, and a slow tail of 0.5 to 3.6 ps follows the settling, largest at ff and 600 MHz.
     - serious
     - The model steps Vc by the pump's charge against error over the whole range that the loop meets and carries the slow time constant from the block that sets it, both from block runs. A Vc step deck of the pump (bench/pump_step.cir) finds the tail in the bias generators: after a 20 mV step the zero-error charge settles as a geometric series with a time constant of 1.4 to 2.0 ns (0.55 to 0.66 a cycle at 1200 MHz) and a first cycle of 0.0003 to 0.0005 fC a mV, which each Vc step of the model carries. The same charge table, centroid and tail serve the model bench's cold start and relock and the loop bench's comparison.
     - built. pump bench loop part at tt, ss and ff (commit 54e6864, schematic); the model bench's lock and relock and the loop bench's comparison in the CI run (datasheet). The tail is small at 1200 MHz (about 0.1 mV of Vc after a 20 mV move at tt), so the comparison does not test it; the drift after settling at ff and 600 MHz is not compared with the model by any bench. model_agreement stays pending (L18).
   * - L25
     - The model leaves out the front cell, so ph0 does not move with Vc. At ss the next ph0 edge came 1.78 ps later after a correction of 15.62 ps, so the comparison sees 0.72 of it where the model put 0.82, most of the gap behind model_error_pct of 29.16%.
     - serious
     - Each launch's ph0 is the reference edge plus the front cell's delay at the bias that the front sees when the reference crosses it, from the reference-to-ph0 delay of the same short-deck runs that give the line's flights (bench/line_flight.cir, in the line table and in the comparison's block runs). The charge's timing comes from the pump path deck (bench/pump_path.sh), in which the pfd is driven from two copies of the line's front, in place of the pump table's bench inverters. Cold start, relock and the comparison use the same model.
     - loop bench model_error_pct at every corner, built (doc/attempts/model_agreement-7.md, runs named there): 14.26% at tt, 11.06% at ss and 23.16% at ff, against 3.56, 29.16 and 9.18% without the front. The model now puts 0.47 to 0.49 of the whole correction into the first cycle, the transistors 0.46 (ss) to 0.59 (ff), so a part of the first cycle's correction that grows with the corner's speed is still missing. Open (model_agreement in signoff/pending).
   * - L26
     - Phase spacing fails by design under the mismatch rule: every instance takes its own 10 mV of threshold offset, and each starving device was one instance, so the worst of 20 seeds was estimated at 30 to 35 ps against 15 ps.
     - blocker
     - The spacing bench (bench/spacing.sh) runs vcdl at the 1200 MHz lock point at ss with seeds 1 to 20, every transistor instance with its own delvtrand of 10 mV sigma from cuatro_measure mismatch, and relocks each seed, since dl_bias's offsets alone move the whole line by 15 to 69%. A line that meets the row writes each starving pmos as eight 1-fin parts and each starving nmos as four 1-fin parts at twice dl_bias's density, with ideal band capacitors behind the switches (doc/attempts/phase_spacing-2.patch).
     - spacing bench at ss, built and run in the sign-off on this revision's line, where the row is missed: in the clean-clone CI run of commit c565db8 seeds 1 to 9 gave 11.17 to 28.71 ps, and seed 10 stopped the bench with no complete falling chain, so the row has no value. The split line gave 12.43 ps worst of 20 seeds with 2.52 ps systematic (attempt 2, schematic) and kept range_low, range_high, band_overlap and the lock floor at tt, ss and ff, but it is not in this revision: its flatter log-slope takes g_min under 0.25 at ss and ff (0.2487 and 0.2117, model bench on its netlists), its lock-floor margins fall to about half and it costs 21% more loop-deck CPU a simulated ns. Open (phase_spacing in signoff/pending).
   * - L27
     - The circuit's search races an edge through a quiet line, while the model, the dline bench's band choice and lock floor check and the loop bench's band pick took the running line's flight, so the circuit picks a faster band at several frequencies and its lock points lie closer to the floor.
     - serious
     - Race decks time the races as cuatro_ctrl and retime launch them: band 2 from rest, then band 3 and band 1 after a quiet logic cycle, at the logic timing of 600 and 1200 MHz, on the short deck (ref_buf, the front cell, dl_gate and stages 1 to 3). cuatro_measure dline takes the picks from them and each lock point from the running line's table. The model reads the same table, and the loop bench runs cuatro_ctrl's own search.
     - Race decks built (short deck in the dline and model benches, whole line by make race). They found the level-gate launch keeping bands under T/2, where the loop did not lock; repaired by the search race through stage 1 below.
   * - L28
     - The loop corrects only ph8 against ph0, so a stage's own low-frequency noise reaches the middle taps and x4 unfiltered, about 2 to 3 ps by a rough estimate, and a jitter estimate that high-passes every source would miss it.
     - serious
     - The jitter bench applies the loop's high-pass only to what moves the line's total delay (the shared nets and the sum over stages at ph8), and integrates each stage's own noise unfiltered at the taps and x4 edges that it reaches.
     - the jitter bench, not built yet (random_jitter and jitter_bias_kicks in signoff/pending).

Steering change for L6
----------------------

A change of the pump's steering was put to review before any design work: cp_steer would always delay DN by To of at least t_rst + 10 ps, with the direct mode, cp_cmp and the latch of s removed. The review worked cases through the specification and the changed plan, and found the change unfit as it stood. No part of it has been designed, so no row below is covered by a run yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - P1
     - The specification's technique selects, by a comparator on Vc, between the switches taking UP and DN directly and DN delayed by To. Removing cp_cmp and the direct mode drops a stated part of the technique.
     - blocker
     - Keep cp_cmp and both modes, and remove the dead zone inside the direct mode, where every pulse the PFD gives is at least t_rst wide.
     - pump bench with Vc swept across the threshold, printing the mode and the net charge against the error at ±2, ±20 and ±42 ps; not built yet.
   * - P2
     - The switches conduct together in the delayed mode whenever DN leads by more than To − t_rst (10 ps at the least To): in every pull-in cycle from vsearch (errors up to 192 ps at 1200 MHz), on the 5% phase step (41.7 ps) and on one sign of the 2% step (16.7 ps). When UP leads by more than T − To − t_rst, the delayed DN runs into the next cycle's UP.
     - serious
     - Start gdn at the later of DN delayed by To and 10 ps after gup falls, keeping its width, or state the rule only where it holds.
     - cp_steer and cp_core bench driven by PFD pulses at ±5, ±20, ±42, ±192 and +760 ps, printing the overlap of gup and gdn and the net charge; not built yet.
   * - P3
     - The plan's loop section still gives N·Cref of 0.31 pF and a line gain of 0.9 /V, which with the present 1.1·Cref pump would give g of 0.06, while the measured line gives 0.26 to 0.60; the plan's g-spread table assumed 1.42 where the line's log-slope spreads 1.53.
     - serious
     - State one Icp, one Cref and the measured log-slope, and redo the g-spread budget from the model bench's tables.
     - model bench g_min and g_max at each corner, built (0.286 to 0.466 on the g from the pump's charge slopes); the plan text is not updated yet.
   * - P4
     - Leftovers of s: the comparator threshold from vref_gen, the make target with the lock point within Vref's hysteresis, and freeze, whose meaning is undefined with no state in the pump.
     - minor
     - Resolved by P1's fix, which keeps s. Otherwise define freeze as having no effect on the switches.
     - loop run of 200 locked cycles with lock and freeze asserted, static error within 0.5 ps of its value before; not built yet.
   * - P5
     - The static-error budget still gives 4 ps to the dead zone, the width that the DN delay chain loses enters the static error one to one, and the model subtracts a dead zone instead of adding t_rst·(Iup − Idn).
     - minor
     - Budget the pulse mismatch (1.4 ps at ss), the DN delay's width loss and the charge injection of switches that no longer fire together, and model the mismatch term.
     - pump bench printing the width of gdn against dn and a switch-only charge bench at each corner; model bench static phase beside the loop bench's; not built yet.

The review found sound: the static error from current mismatch alone (0.67 ps tt, 1.41 ps ss, 0.78 ps ff), To + t_rst within the period at every corner, the charge a switch delivers in lock (2.1 mV at tt), the ripple from the step between UP and DN (about 1.3 ps of edge shift that repeats every cycle, so near zero peak to peak), start-up with the detector held, and pull-in and relock within the rows' cycle counts at g of at least 0.25.

Order steering for L6
---------------------

The second steering change keeps cp_cmp, the latched and frozen s and both modes, and removes the masking. Each switch takes its PFD pulse whole through a short path Tx or a long path Tx + To built from the same inverter, and in every cycle exactly one pulse takes the long path. A mutual-exclusion element decides which, from UP and DN with one of them delayed by δ as s selects, so s picks the delayed pulse in lock and the order of the edges picks it beyond δ. The plan was reviewed before design work, then built and withdrawn (Q8), so cp_steer keeps the masking mode. The review worked errors of 0 to ±192 ps in both modes, UP leads of 700 and 760 ps at 600 and 1200 MHz, the metastable case, a change of s between cycles, start-up and lock with freeze, and reported the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - Q1
     - With a plain element on UP and DN, s low and UP leading by 20 ps at tt, UP falls at 47 ps while delayed DN is still high, so the element grants DN, the selection flips inside UP's short pulse and DN gets a runt narrower than t_rst. It happens in lock too.
     - blocker
     - The element's inputs are held signals, set by UP and DN (one delayed by δ) and cleared only when UP, DN and both long-path copies are low, so there is one decision a cycle, held until every pulse of the cycle has ended.
     - pump bench at tt on the order steering as built (build/sim/h4_pump_lvt_tt, schematic): one pulse a switch a cycle and no overlap at any error from −192 to +192 ps in either mode. Withdrawn with the steering (Q8).
   * - Q2
     - The element is metastable where the two edges are δ apart, a few ps from the lock point at ss, and a decision later than Tx − δ would change the selection inside a pulse.
     - serious
     - Neither grant is asserted while the element is undecided, and the selection then falls back to the s default, which is safe for errors up to To − t_rst − 10 ps. A decision that resolves after Tx − δ can still move an edge of that cycle's pulse. Its rate was not measured.
     - not measured: no sweep within a fraction of a ps of δ was run. Withdrawn with the steering (Q8).
   * - Q3
     - start reaches the PFD directly, so a start edge before the first launched ph0 edge would pair that edge with the ph8 edge a line delay later, an UP lead of 641 to 833 ps at 1200 MHz.
     - serious
     - A part of the plan that did not change. The loop bench releases start between a launched ph0 edge and its ph8 edge, and its start error is printed at each corner.
     - cuatro_ctrl now raises run a logic cycle before start on every path into tracking, with hold still high, so the line is full at the release (ctrl_test, the two d_cosim decks and the logic bench check the fill before every release). The loop bench runs cuatro_ctrl through d_cosim in both decks and prints start_error_ps: 150.97 ps at tt, 146.86 ps at ss and 83.31 ps at ff at 1200 MHz, and 108.88 ps at tt at 600 MHz (LOOP_FREQUENCIES=1200 runs of commit 4050dfa, and make loop at tt on commit 43f4556); the worse of both frequencies at every corner is in the datasheet from the CI run.
   * - Q4
     - The plan's loop section still gives an Icp of 130 µA, which with the measured 20 µA gives g of 0.06.
     - serious
     - The same stale text as P3. The model bench's g from the measured tables stands (0.286 to 0.466 over corners, from the pump's charge slopes).
     - model bench g_min and g_max at each corner, built.
   * - Q5
     - The overlap-free range was stated for UP lead only; a long UP meets the next cycle's DN in the same way, and 760 ps fails at ss.
     - minor
     - The range is |e| ≤ T − To − t_rst − 10 ps for both signs, about 700 ps at 1200 MHz at ss. Larger errors do not occur after release, where the start error is at most 192 ps.
     - pump bench sweep to ±192 ps at tt with no overlap; ±700 and ±760 ps were not run. Withdrawn with the steering (Q8).
   * - Q6
     - s is latched on ph0's falling edge, and for large errors a switch is still on at that time, so a change of s could cause a second grant.
     - minor
     - Resolved by Q1's fix: the element's inputs are held until quiet, so a change of s in the middle of a cycle changes neither that cycle's decision nor its selection.
     - by construction of the held requests; no run with s changed inside a cycle. Withdrawn with the steering (Q8).
   * - Q7
     - The switch term t_rst·(Iup − Idn)/Icp is 2.0 ps at ss, the long path's width error becomes static error, and cp_steer is in no mismatch run.
     - minor
     - Budget at ss, and put cp_steer in the spacing bench's mismatch run when that bench is built.
     - loop bench static_phase_ps at each corner. The spacing bench is not built (on the pending list).
   * - Q8
     - Found when built, not by the review: the pump delivers about 15% more charge with the second pulse of a cycle than with the first (0.55 against 0.65 fC for a 28 ps DN pulse at 0.2 V, tt), because the first pulse's kick on the bias lines has not settled. The charge curve therefore steps where the order flips, at e = ±δ, which read as a dead zone of 18 ps in both modes with δ near 10 ps, and of 42 ps in the low mode with δ raised to 38 ps.
     - blocker
     - Bias nets of cp_core and its bias blocks that settle within about 40 ps, or the same pulse order at every error. Not done, so the order steering was withdrawn and the masking steering stays, with L6 open.
     - pump bench at tt (build/sim/h4_pump_lvt_tt, schematic): deadzone_low_ps 42.0, deadzone_high_ps 0.0.

The review found sound: no dead zone in either mode, since w_up − w_dn equals the error; a clean change of s between cycles; a start state of the element that does not matter while the detector is held; and s selecting the delayed pulse in lock, as the specification's technique has it.

Search race through stage 1
---------------------------

A change of the search's race was put to review before any design work: every dl_cell with a head and a foot for each half, a new block dl_gate that decodes run_r and lvl_r into stage 1's four gates, run_r and lvl_r aligned to ph0's falling edge, the race launched by the ph0 rising edge after lvl_r, and sign's sampler clocked by ph0 gated by a window of two flops on ph0's falling edge. The review got the specification and the changed plan, and worked stage 1's states, the timing from a clk_div edge to sign, the gated clock, the bias of races from rest against the band steps, the pull-in limit and the CPU through it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - G1
     - The plan's loop section sizes the pump for a log-slope of 0.9 /V, where the line measures 5.1 to 5.7 /V near its lock points, which would give g of about 2.4.
     - blocker
     - The same stale plan text as P3 and Q4. The pump was re-centred on the measured log-slope (Cref 41.7 fF, the core at 1.1 times Iref), and the change of the race does not touch it.
     - model bench g_min and g_max at every corner, built ({{G1}}).
   * - G2
     - start_r follows a ph0 rising edge and run_r now a falling one, so a release that raised both at one clk_div edge would set UP a period before the first running edge reached ph8, a lone UP of T/2 that moves Vc by about 217 mV.
     - serious
     - None needed in the circuit: cuatro_ctrl raises run a logic cycle before start on every path into tracking (FILL), so run_r leads start_r by about four periods.
     - ctrl_test and the logic bench check the fill cycle before every release; the loop bench checks at every corner that start rises once, after two races, and that the detector is released once after it, built.
   * - G3
     - A loop bench that runs the search from reset and race decks in the dline and model benches cannot meet their CPU ceilings.
     - serious
     - The loop decks run the search (16 more reference cycles, while the line is mostly quiet); the races run on the short deck (four decks a corner) in place of the whole line with retime and div4, which runs from make race alone.
     - cpu_s of every bench in CI ({{G3}}); over the ceilings, ci_cpu_budget in signoff/pending.
   * - G4
     - The NAND reset clears both flags only if they overlap for about the reset time, so the loop pulls in only above T/2 plus that time, while a drop rule at T/2 alone lets the model lock where the circuit runs to a rail.
     - moderate
     - The model's detector completes a comparison only while both flags stay high for the reset time, taken from the zero-error widths of UP and DN in the pump path deck. The dline bench prints the least margin of the kept band's delay at vsearch over half the period.
     - model tests on either side of T/2 plus the reset time, built; dline bench half_period_margin_ps at every corner, built: 117.0 ps at tt, 181.6 ps at ss and 87.1 ps at ff over T/2 (dline bench on this revision), against reset times of 21.8 and 30.3 ps at tt and ss (pump path deck in the model bench).
   * - G5
     - If the races keep a faster band at a boundary (ss near 615 MHz, band 1 from 634 ps of error), pull-in at g of 0.25 and the lock samples would pass 64 cycles from reset.
     - moderate
     - The races launched through stage 1 fly 1.6 to 13.5% slower than the running line, so near a boundary they keep the next faster band, and the model bench measures the cold start on either side of every race boundary.
     - model bench cold_start at every corner on the races of its own corner, built ({{G5}}).
   * - G6
     - Nothing checks that a band written through BAND can lock: band 3 written at 1200 MHz on ss tables delays 2.6 T at vsearch, and band 0 at 600 MHz at ff 0.17 T.
     - moderate
     - The BAND register's claim is narrowed to a band whose delay at vsearch lies between T/2 plus the detector's reset time and T. No check was added to the logic.
     - logic bench band_write_pull_in_tt (a band that can pull in), built; band_write_tt (band 0 written at 0.34 T) stays a listed miss.
   * - G7
     - New flops on ph0's falling edge and the gated clock's NOR2 would load pb0 and unbalance it against pb8 by several ps.
     - moderate
     - The flops hang on retime's own cm and cmb behind its ph0 inverter, and c0n and d8n carry the same loads, with a dummy inverter on d8n for the NOR2 on c0n.
     - retime bench at tt, ss and ff: every window edge within 0.16 ps of its value before the change, built.
   * - G8
     - Disarming makes a falling edge on ph1, the rest bias reaches 13% in band 3 at tt, the band switches one to two periods before the launch, and dl_gate needs lvl inverted.
     - minor
     - The falling edge passes within the quiet logic cycle; the short race deck times each race as the logic and retime launch it, with the band switched at the logic edge; dl_gate inverts lvl itself.
     - short race deck at every corner, which checks that ph1 stays quiet before each launch and that each race passes one edge, built.

The review found sound: stage 1 holds ph1 low whatever ph0 does while quiet, arming and the change to running happen while ph0 is low and make no edge, one edge passes when armed, the gated clock gives one rise a race and no runt pulse, sign settles 150 to 250 ps before the next clk_div edge at 1200 MHz at ss, and every pick that it worked at a band boundary cleared the lock floor by more than a 2% step.
