fumefilter: design-review table
===============================

One row per finding of the design reviews (R1-R33: "fumefilter: design review of the
architecture", four rounds), per case of the review of the first cut's plan (C1, C2) and per fault
found in the first cut itself (F1, F2). Each row
gives the failing case, its severity, the fix in the design (or the reason for none), and the test
or run that covers it with its result now. Runs named "signoff run" are
``signoff run signoff/fumefilter.toml`` in this repository; "signoff sim BENCH at CORNER" is one
bench at one corner while designing; "scratch" runs were single ngspice runs made while designing,
not benches, and are named so. Every figure here is of the schematic: BQ3 is drawn, and none is of its
extraction; no figure comes from the model, which is not built yet. "Not yet" says why.

.. list-table::
   :header-rows: 1
   :widths: 6 20 8 24 20 22

   * - finding
     - failing case
     - severity
     - fix in the design
     - test or run
     - result now
   * - R1
     - the analyzer's first integrator overflows in one integrate period (about 1.2 V in phase 2)
     - serious
     - analyzer bank Cbk = 7, 5, 2 x CA (BQ1, BQ2, BQ3) joins A's first integrating cap in analyzer
       mode (t_bk); integrate and ramp share the sampling cap, so the count does not change
     - phase benches print a_peak_mv (A.v1 from vag, release to done)
     - phase 2 at tt ends (signoff sim, 2026-12-23 15:33-16:05 UTC): count 1 (typical 96); a_peak_mv 329.25 and g_peak_mv 256.33 include the switching edges' spikes (at mid-phi1 A stays within 142 mV and G within 146 mV of vag), but A drifts up about 1 mV a clock while it holds, so the ramp starts 100 mV above the threshold and ends at once; the drift's cause is not found yet. Phases 1 and 3 stop at clocks 201 and 221 (notes/test-mode-edge-breakpoints.md)
   * - R2
     - the DUT at resonance leaves the swing; a count near 64 sits on a ramp stall
     - serious
     - rho = 2.2, 2.57, 1.2 keep each biquad under test within vag +- 200 mV for a 200 mV generator
       (ideal equations); exact count equation. The swing bound puts phases 1 and 3 near 40 and 50,
       not on 96 or 160: open (the model's +-10 % gain sweep will show the slope)
     - phase benches print t_v1_peak_mv, t_v2_peak_mv; the model's gain sweep
     - not yet (as R1)
   * - R3
     - a limiter across the feedback conducts one way; its clamp point moves 120 mV over corners
     - serious
     - AC-coupled limiter: PMOS and NMOS clamps from v1 to node x, x coupled into s1 by Cx and set
       to vag outside oscillator mode; gates from a replica biased by iref and vag
     - osc1..3 print both half-peaks (peak_mv is the one farthest from 150 mV) at every corner
     - on the transistor benches (signoff sim, 2026-12-23 09:52-10:05 UTC) half-peaks 140.08/142.36, 139.86/142.31, 141.02/142.69 mV at tt (osc1, osc2, osc3); 126.95/128.28 at slow_cold (osc1); 151.14/154.99, 150.83/154.90, 152.48/155.95 at fast_hot. osc2 and osc3 at slow_cold stop with 'timestep too small' (signoff/pending)
   * - R4
     - swapping the damping branch gives Q = -0.52, a relaxation cycle off f0
     - serious
     - damping off in oscillator mode; a separate negative resistor Cn (phases swapped)
     - osc1..3 print freq_hz (the model's frequency: not yet)
     - 1002.2-1016.7 Hz on the seven oscillator runs that ended (same runs as R3); scripts/oscdesign.py predicts 1002-1014 Hz; the model's frequency: not yet (no model)
   * - R5
     - two comparator decisions a clock reach the logic as one
     - serious
     - the logic captures the SR latch's q at p2's rise (A's threshold, decided after p1e fell) and
       at p1's rise (G's sign, decided after p2e fell), in rtl/bist_top.sv; the mux opens the
       channel it read as cmpclk rises, so the decision is made on a held sample; the sign is read one clock late
     - comp_offset with the mux toggling; unsaturated phase counts; a bist_tb case (not built)
     - the comparator's kickback through the closed channel drove the analyzer (6 mV a clock): the mux now opens its channel while cmpclk is high and the comparator decides on held samples (notes/analyzer-comparator-kickback.md); comp_offset with the mux toggling: sigma 1.21 mV over 30 samples at tt (signoff sim, 2026-12-23 15:13-15:30 UTC); the trip step then left the threshold and came back (phase 2, clocks 17-25); counts: not yet (as R1)
   * - R6
     - passive references cannot settle the switched kicks within the bias budget
     - moderate
     - weak-inversion unity-gain buffers for vag and vcm with about 16 pF each
     - benches/bias_ref.sp kick residue; stability (buffer phase margins); idd
     - kick residue 0.003-0.069 mV over three corners (benches/bias_ref.sp, the first cut's run); buffer phase margins in the stability row (signoff run); idd_filter 6.61 uA at tt (signoff sim, 2026-12-23 08:34-08:41 UTC)
   * - R7
     - a stopped or chattering generator hangs the controller
     - serious
     - two equal decisions per sign change; period window 115-141 clocks; step bounds; reserved
       count 0 (rtl/bist_ctrl.sv)
     - bist_tb cases with a dead and a chattering generator (not built)
     - not yet as a bench: the logic's self-checking bench is open (signoff/pending, logic_bench)
   * - R8
     - reset leaves the OTAs open loop; the precharge is lost or the summing node kicked
     - serious
     - each OTA in unity gain in reset, caps charged between its inverting input and vag (G: vpre);
       reset switches open on the mode change (in the gap after p2), the caps reconnect at the next
       rise of p1 (rl in rtl/sw_decode.sv)
     - osc and phase benches print the state at release (release_mv against vpre_mv; a_release_mv)
     - release against vpre - vag on the transistor benches (same runs as R3): 142.60 against 144.52 mV (osc1, tt), 142.94 against 144.52 (osc3, tt), 128.84 against 128.19 (osc1, slow_cold), 159.28 against 160.88 (osc1, fast_hot); phase benches: not yet (as R1)
   * - R9
     - a fixed precharge fails the drift rows where the amplitude moves
     - serious
     - vpre - vag from the limiter's replica; envelope time constant 0.5-1 ms
     - osc drift rows at every corner
     - drift 0.107-0.886 % over the seven oscillator runs that ended (same runs as R3); osc2 and osc3 at slow_cold: not yet (the runs stop)
   * - R10
     - offsets survive in the start level and a part-period ramp
     - moderate (less certain)
     - trip step before settle (away from, then back to the threshold); CDS in the analyzer
     - model_mc; the model's offset sweep
     - not yet: no model (signoff/pending, model_mc_band)
   * - R11
     - CI's wall time does not close by itself
     - serious
     - one decoder output per control net, the shortest settle per phase that the counts allow (S = 0, 1, 0: R31), command benches bounded above their length, cpu_s_per_clock printed by every whole-IP bench
     - .ci/run's wall time; cpu_s_per_clock
     - cpu_s_per_clock printed by the gain (2.49 at tt), idd (3.80) and oscillator benches (0.66-0.92, one biquad, against its 0.5), signoff sim on a loaded machine, 2026-12-23 08:34-10:05 UTC; the phase runs at tt cost 5.1-5.5 CPU s a clock and end (signoff sim, 2026-12-24 05:45-06:30 UTC); CI's wall time and CPU total: README
   * - R12
     - the limiter's coupling cap cannot pass the charge it must return (Cx = 50 fF)
     - serious
     - Cx >= 200 Cn; the amplitude predicted from the limiter's I-V and the loop's losses before
       the transistor run (scripts/oscdesign.py)
     - osc benches print q_clamp_fc beside q_feed_fc
     - clamp charge against the negative resistor's feed per half period: 11.17 against 13.16 fC (osc1, tt), 10.05 against 11.91 (osc1, slow_cold), 12.18 against 14.21 (osc1, fast_hot) on the transistor benches (same runs as R3)
   * - R13
     - a large Cx on the summing node spoils filter and analyzer modes
     - serious
     - Cx's s1 plate reaches s1 through an NMOS only in oscillator mode (t_lim) and is parked at vcm
       otherwise (t_limb), in both biquad netlists
     - phase bands at three corners; gain; settling in the OTA bench with the largest load
     - gain at 1 kHz with Cx parked: -3.048 dB (tt), -3.080 (slow_cold), -3.010 (fast_hot), swing 189.2-190.3 mV (signoff sim, 2026-12-23 08:34-09:07 UTC, schematic); phase bands: not yet (as R1)
   * - R14
     - the negative resistor's cap is below the smallest legal MIM
     - moderate
     - Cn = 2.3 fF (1.2 x 1.17 um) in all three biquads, Cx = 460 fF = 200 Cn
     - a netlist check of every cap_cmim's size (tests/test_design.py); the layout's DRC (later)
     - tests/test_design.py checks Cn and every capacitor of the biquads against the kit's least MIM (passes in the unit tests); the layout's DRC: not yet (no layout)
   * - R15
     - the threshold must be read while A.v1 holds the integrator's state
     - serious
     - A decided after p1e falls (captured at p2's rise), G after p2e falls (captured at p1's
       rise); both read by the controller on lclk in the gap after p2
     - phase benches' unsaturated counts; a bist_tb case (not built)
     - not yet (as R1)
   * - R16
     - one d_cosim output vector cannot carry the switch decode
     - serious
     - output vectors of at most 32 bits (four of 31-32 for the whole logic, two for one
       biquad), generated with their node lists by scripts/gen_logic_io.py; the build fails if
       Verilator's generated header orders or sizes them otherwise
     - the logic's build (scripts/build_logic.sh, in CI); a phase bench that probes every switch net
     - the logic's build checks Verilator's port order and widths in CI (passes); the gain, idd and oscillator benches run the switch decode through d_cosim; a phase bench: not yet (as R1)
   * - R17
     - the clock generator's delay rule contradicted the cost budget
     - serious
     - two RC delays (kit rppd into 100 fF MIM) into Schmitt triggers, one gate per output, 38 MOS;
       gap >= 5 ns and lead >= 3 ns at fast_hot
     - benches/clkgen.sp prints the gaps, leads, the comparator window and points_per_clock at
       three corners
     - benches/clkgen.sp at three corners (signoff sim, 2026-12-23 08:31 UTC): gap 6.61/6.92 ns and lead 4.07/4.29 ns at fast_hot, 14.96/15.92 and 9.54/10.09 at slow_cold; 71-77 accepted points a clock alone at the IP's settings, against the block's 60: missed (notes/clkgen-points-budget.md)
   * - R18
     - the cost budget did not close
     - serious
     - built bottom up: switch decode in the logic, sharp clock edges, fewer devices, xtrtol = 7,
       KLU, reltol and maximum step from a convergence study
     - cpu_s_per_clock of every whole-IP bench; notes/sim-cost-per-clock.md's table
     - 2.49 CPU s a clock over the gain bench's 258 clocks at tt (loaded machine) against 2: missed after four recorded attempts; test mode 60-160 s a clock (notes/sim-cost-per-clock.md)
   * - R19
     - sampling the ramp every second clock adds no resolution
     - moderate
     - option dropped (the ramp samples every clock)
     - none needed
     - no change needed
   * - R20
     - the decode's skew and minimum delays are unconstrained in silicon
     - moderate
     - registers on lclk; every output changes at one instant in simulation; the flow's bounds
       (a third of the early lead, minimum delays against p2e) come with the OpenROAD flow
     - the flow's timing report (not built)
     - not yet: the flow is open (signoff/pending, flow_*)
   * - C1
     - the analyzer's offset accumulates every clock
     - serious
     - correlated double sampling in A's first integrator: r1 stays on s1, OTA1 in unity gain in
       phi2, CA and the bank reconnect in phi1
     - model_mc with OTA offsets
     - fixed in the circuit; not shown yet: no model (signoff/pending, model_mc_band)
   * - C2
     - one phase or three per start, and pass
     - moderate
     - rule for the full sequencer written in doc/design.md (Logic interface)
     - a logic bench case with a fault seen in phase 1 alone
     - not built: one start runs one phase (signoff/pending, sequencer)
   * - R21
     - the mux channel, opening onto A.v1 while CA is still on v1, freezes its charge into A's state (about 0.75 mV a clock in BQ1)
     - serious
     - cmpclk = NOR(p1, p2e): A's channel opens at p1's fall, a lead after CA's switch (cn1) opens at
       p1e's fall, so its charge lands on the open-loop output and not in CA; default-size channel and
       inn copy switch (doc/design.md, Comparator path)
     - analyzer bench (delta and count_shift_pct, each biquad as analyzer, three corners); comp_offset
     - the share of a typical count that A's own step moves, BQ1 / BQ2 / BQ3: 7.3 / 10.4 / 8.9 % at tt, 3.5 / 6.2 / 8.1 % at slow_cold, 20.4 / 32.2 / 32.3 % at fast_hot, against 5 %: missed since the OTAs' 0.15 pF output compensation (R23); before it 1.7 / 3.7 / 8.4 % at tt after three recorded attempts (notes/analyzer-charge-per-clock.md); the working-tree run (signoff run, 2026-12-24 01:50-02:28 UTC); signoff/pending Since: OTA1's output cap is switched out of v1 while cn1 opens and the island's on-switches are the narrowest (their gate current was half the held drift at fast_hot); delta/r in scratch copies of the bench's decks, -1.4..+1.1 % (BQ1) and -2.1..+1.7 % (BQ3) over the three corners, 2026-12-24 11:50-12:00 UTC (notes/analyzer-output-cap.md, notes/analyzer-gate-current.md); the bench itself not rerun on them.
   * - R22
     - the summing-node switch's and CA's switch's charge add every clock; A drifts while it holds
     - serious
     - ug1 0.5u with a 0.15u dummy on s1 driven by its complement (n_ug1b, one kit inverter); no
       dummy on a1 (a half-width one took back two to five times cn1's charge:
       notes/analyzer-charge-per-clock.md); A idle while it holds: CDS and A's channel only while run is
       registered (runl, rtl/sw_decode.sv, rtl/mux_decode.sv; notes/analyzer-hold.md)
     - analyzer bench (hold_mv_per_clock); the phase 2 segment's hold step
     - phase 2's 40-clock segment at tt: A moves 0.0033 mV a clock while it holds at reltol 1e-3 and 0.0037 at 1e-5 (scratch, 2026-12-24 01:54-02:15 UTC), against about 1 mV before; the analyzer bench's hold figures: -0.006 / -0.005 (tt), -0.012 / -0.006 (slow_cold), -0.050 / -0.076 mV a clock (fast_hot), BQ1 / BQ2, the working-tree run (signoff run, 2026-12-24 01:50-02:28 UTC)
   * - R23
     - the switches in series with CA, CB and the bank break the 60 deg row at slow_cold
     - serious
     - CB's switch 32x the default tgate (static within a mode); cn1 0.6u/0.75u; the bank's switches
       back to minimum (wider ones leaked onto the analyzer's floating nodes at fast_hot); and the cause
       under it, an OTA holding its state with a light load, crossing over at 9 MHz: 0.15 pF of
       cap_cmim at each OTA's output (notes/stability-real-networks.md, notes/ota-compensation.md)
     - stability bench: each OTA's loop broken inside the biquad's own network (39 loops and the two
       reference buffers), three corners
     - pm_min_deg 65.80 (tt), 60.31 (slow_cold, BQ3 holding in filter mode), 66.16 (fast_hot), signoff run, 2026-12-24 01:50-02:30 UTC; thin at slow_cold: the OTA's folding-node pole is the lasting fix (open)
   * - R24
     - comp_offset drove the comparator from an ideal source through 20 kOhm and 1 pF
     - moderate
     - comp_offset fed by a real analyzer (BQ3 in CDS with CA, the bank and its switches, bias,
       clkgen, the logic's decode and drivers)
     - comp_offset, 30 mismatch samples at tt
     - sigma 1.24 mV over 30 samples at tt, the working-tree run (signoff run, 2026-12-24 01:50-02:28 UTC) (1.91 mV before the OTAs' compensation, signoff sim 2026-12-24 00:35-01:10 UTC)
   * - R25
     - the stored typical counts come from the steady-sine formula, which leaves out the trip residual, the debounce, the late sign, the generator's own waveform, delta and the settle length
     - serious
     - the typical counts computed by scripts/bistcount.py, the charge equations clock by clock over the whole sequence with the controller's own steps and the benches' figures (a script until the model takes over), never copied from a transistor run; written into rtl/bist_bands.svh
     - each phase bench prints its count beside the computed one at its corner (count_computed, count_diff); the script's unit tests (tests/test_bistcount.py)
     - with the sampling cap whole and S = 0 the script gives 36 / 87 / 49 where the transistors read 35 / 86 / 51 (CI run of b6ffaa2). With the split cap and S: phase 1 counts 91 against the computed 96 (-5.2 %), phase 3 97 against 97 (signoff sim phase1..3 at tt, 2026-12-24 05:45-06:19 UTC, ten breakpoints after each edge); phase 2 100 against 102 (-2.0 %, signoff sim phase2 at tt, 05:45-06:30 UTC)
   * - R26
     - opening CA's switch on p1e did not put it before A's channel (a 1.7 ns decode path against two gates)
     - serious
     - the order follows from the clock (R21): a lead apart; the flow's bound on t_cn1's delay comes with the OpenROAD flow
     - analyzer bench (t_cn1_to_channel_ns, the least over the run clocks)
     - CA's switch opens 4.5 (tt), 8.6 (slow_cold), 2.4 ns (fast_hot) before A's channel, the working-tree run (signoff run, 2026-12-24 01:50-02:28 UTC); the flow's bound: not yet (signoff/pending, flow_*)
   * - R27
     - a wider CA switch moves delta; the plan listed the wrong switches as delta's sources
     - serious
     - cn1 sized for margin and delta together (tables of delta against its width at tt and slow_cold,
       and of A's margin against its width at three corners: notes/analyzer-charge-per-clock.md,
       notes/stability-cn1-table.md); CB's and the bank's switches are static within a mode
     - analyzer bench and stability bench on the one netlist
     - as R21 and R23
   * - R28
     - the OTAs' iterates run away inside long steps (osc3 at tt stopped at 4.25 us)
     - serious
     - estimated wire loads on every internal node of the OTA, bias, clock generator, comparator and
       limiter (notes/ota-internal-node-runaway.md); 40 fF and 10 fF on the Schmitt triggers
       (notes/clkgen-schmitt-newton.md); the phase benches without forced breakpoints
     - osc3 at tt; a 40-clock segment of phase 2 at tt, its cost and points a clock
     - osc3 at tt ran to its end with the wire loads (141.63 mV, 0.294 %, signoff sim 2026-12-23 23:14-23:22 UTC); with the OTAs' output compensation it stopped at 500 ns at 4.26 us (the working-tree run (signoff run, 2026-12-24 01:50-02:28 UTC)), so the oscillator benches take 100 ns (notes/ota-compensation.md); the CI run: @CIOSC@; the segment at 50 ns without breakpoints: 3.81 CPU s a clock (267 points, 4.56 iterations a point), 100 and 250 ns cost more and 500 ns stops (notes/sim-cost-per-clock.md)
   * - R29
     - CA's switch had two owners with opposite aims
     - serious
     - one netlist: cn1's widths are the biquads' parameters wcn1n and wcn1p, judged by both benches
     - analyzer bench and stability bench on the same tree
     - both ran on one tree in the same signoff run (R21, R23)
   * - R30
     - three definitions of the typical count (the model's at tt, the counts measured at tt, a script without delta)
     - serious
     - one definition: computed with delta, the held drift and the OTAs' finite gain from their benches at the same corner (scripts/bistcount.py, FIGURES names the runs), never from a transistor run; the transistors' tt counts check them
     - phase benches print count_computed and count_diff at every corner; bistcount --check in the unit tests fails where rtl/bist_bands.svh differs from the equations
     - at tt phase 1 -5 counts, phase 2 -2, phase 3 0 (the runs of R25); delta is 8.5 / 5.9 / 7.6 % of the counts at tt (phases 1 / 2 / 3), so without it the computed counts would be 88 / 96 / 89 and phase 3 would read +9 %
   * - R31
     - phase 2's device under test (BQ3, tau 79 clocks) has not settled when integrate starts at S = 0
     - serious
     - settle length S per phase from the script, the shortest with the start-up's share under 2 % (and the corner spread within 5 % where any S gives it): S = 1 in phase 2, 0 in phases 1 and 3 (rtl/bist_bands.svh; the controller reads S by phase)
     - the script prints the start-up's share for S = 0..3; tests/test_bistcount.py checks phase 2's share at S = 0 and 1
     - start-up share -12.2 % (S = 0), -1.9 % (S = 1), -0.2 % (S = 2) in phase 2; +1.4 % and -0.8 % at S = 0 in phases 1 and 3. No S keeps the spread over corners within 5 %: the spread is delta's (R33's row and signoff/pending). The three phases take 324 + 459 + 327 = 1,110 clocks from their starts
   * - R32
     - the cost aim lies below every measured route
     - serious
     - inverters counted in the device budget; the segment's cost and a convergence check against reltol 1e-5
     - the 40-clock segment at reltol 1e-3 and 1e-5; CI's CPU total
     - best 3.81 CPU s a clock at reltol 1e-3 against the 3 s aim, missed after four recorded attempts; A's hold step agrees with the 1e-5 run, the trip's end does not (four clocks, 1.8 mV: notes/sim-cost-per-clock.md); CI on a clean clone of ed537fc: 5,819 s wall on 8 cores, 552 CPU minutes, at least 276 minutes on 2 (README)
   * - R33
     - a 2:1 ramp split does not double the count: the ratio scales sum abs(sin), not N
     - serious
     - Cin split into the ramp's share kr (xcin) and the rest (xcini, with xlini, xlvgi, xlaxi); kr from the whole-sequence equations so that each count at tt sits nearest 96: 0.43 (BQ3), 0.90 (BQ1; the largest share that leaves a legal cap), 0.59 (BQ2)
     - the script prints each count's slope and the share it chose; a unit test checks the netlists' kr against capdesign.RAMP_SHARE and the equations
     - computed counts 96 / 102 / 97 at tt, slopes 0.64 / 0.73 / 0.63 % of count per % of response; measured at tt 91 / 100 / 97 on the netlists of commit ed537fc (runs of R25); on the netlists as committed every phase fails its band at tt. The smaller ramp step raises delta's share (analyzer rows 7.7 / 10.9 / 11.2 % at tt, signoff sim analyzer 2026-12-24 04:50-04:57 UTC), and the computed counts at fast_hot are 135-143, past the stall at 128: open (signoff/pending)
   * - F1
     - no-current bias state, left by leakage alone
     - serious
     - cascode diodes fed from iref's diode; replica cap 0.25 pF
     - bias_start, supply ramps from 0 V
     - 57.0 / 83.9 / 34.6 us at tt / slow_cold / fast_hot (≤ 100; signoff sim, 2026-12-25)
   * - F2
     - documents called the drawn BQ3 undrawn and the test phases met at tt
     - moderate
     - documents corrected; older counts marked as commit ed537fc's
     - none: text only
     - they say the drawn BQ3 extracted fails the gain row, every phase its tt band
