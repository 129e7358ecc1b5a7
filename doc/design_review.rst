Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Findings R1 to R13 came from that review, S1 to S5 from a second reading of
the plan and the specification, and R14 to R18 from the review of the first
transistor macro and its waveforms. A1 to A3 were found while the array core
was drawn and extracted, and A4 when the planted faults were added. Each row gives the failing case, its severity,
the fix or the reason for none, and the test or run that covers it. Status
names the run that last showed it, or says plainly that it has not run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Input latches reopened at the falling edge while the old wordline was
       still high, and wl_en reached the NAND3 unlatched, so a request
       presented in the high phase could write the wrong row, and a blocked
       write whose wl_en rose at clk fall pulsed its wordline.
     - high
     - Fixed low-phase order in ``alsrep_clock_gen``: gate sample, enables
       off, wordlines down (``rwl0`` low), then four long-channel gates of
       margin before the latches open and precharge turns on. wl_en is
       latched with the request and the error gate's arm is taken in the
       high phase.
     - macro bench with requests 0.3 ns after each edge, wlen bench with
       wl_en rising at clk fall +0, +50 and +100 ps, flag bench with a cut
       read followed by a write and by a wl_en-low cycle
     - wlen, macro and flag rows met at every corner (CI runs of commits
       fdbcaf2 and f2d4a80)
   * - R2
     - With the code register reset to 0 the search's writes refreshed one
       replica cell, and the code-7 trial ran on power-up cells.
     - high
     - Code register resets to 7 and the search writes at code 7. Every
       bench starts the eight switched replica cells at 1.
     - reset test (code at release), logic bench (code of every search
       write), macro bench with the replica cells from 1 and from 0
       (``make replica_start``)
     - code 7 at release in all four searches of the reset test (``make
       reset``, commit 60ba578), every search write at code 7 in the six
       cases of the logic bench (``make logic``, commit 2560b70), code 6 and
       no errors from 0 and from 1 (``doc/recorded_runs.rst``)
   * - R3
     - A replica wordline carried a tenth of a row's load and led the row by
       80 to 130 ps, costing split.
     - medium
     - Each replica wordline carries its own cell, a row's wire and two
       0.42 um access loads, and its driver output stage is scaled down with
       that load (0.84/0.42 um). One dummy predecode line drives all eight.
     - macro bench prints ``dt_wl_ps`` at every corner
     - dt_wl 7.64 ps at tt (rwl0 behind the row), 26.11 ps at ss_cold
       (behind), 6.55 ps at ff_hot (ahead), 11.55 ps at sf_hot (behind) and
       6.96 ps at fs_cold, macro bench of commit 1a9ac9a. ss_cold and sf_hot
       are over the 10 ps intent on the side that delays SAE (design notes)
   * - R4
     - The output latch window ran into the low phase, so a write's late SAE
       changed dout.
     - medium
     - ``oen`` is the AND of SAE, clk and the latched read arm.
     - macro errors count dout changes outside read cycles
     - function met at every corner
   * - R5
     - The column bench left fifteen sense amplifiers off SAE, so its SAE
       came 80 ps early.
     - medium
     - Column bench has the full SAE load (sixteen sense amplifiers and the
       error gate) and the other columns as wordline and enable loads.
     - ``make column_against_macro``: SAE within 5 ps and split within 3 mV
       at tt without mismatch
     - SAE within 1.8 ps; split not yet compared in the same polarity
       (``doc/recorded_runs.rst``)
   * - R6
     - The CPU budget was set from 1.5 s per simulated ns where this machine
       measured 3.8.
     - high
     - Pilot of 20 ns at ss_cold first, KLU, 50 ps TSTEP, no operating point
       (``uic`` with presets), reduced column bench, wlen on the core alone.
     - ``make pilot``, each run's time in its log, CI time in the README
     - every run under 25 minutes, but 253 CPU minutes in all, over the
       200 of the plan (``cpu_budget`` in the pending list)
   * - R7
     - A 115 mV split cannot survive the kit's mismatch geometry factor.
     - high
     - The first cut gives far more split than the 160 mV target, because
       SAE is set by the replica buffer delay (design notes).
     - split_mismatch on the schematic column bench, 50 samples at ss_cold
     - 1095 mV worst of 50 samples (CI run of commit f2d4a80)
   * - R8
     - The kit's sf and fs sections are the reverse of their names.
     - high
     - Corners sf_hot (read SNM) and fs_cold (writes) in the locked limits.
     - read_snm at every corner, function and wl_en_enabled_write at fs_cold
     - read_snm 285.9 mV at sf_hot; function and wl_en_enabled_write met
       at fs_cold (CI runs of commits fdbcaf2 and f2d4a80)
   * - R9
     - The sense amplifier sizing left out the geometry factor and the latch
       devices.
     - medium
     - Input pair 2/0.5 um (1 um2 each), latch nfets 2/0.3 um and pfets
       1/0.3 um.
     - offset_sigma, 50 samples at tt
     - 9.80 mV (CI runs of commits fdbcaf2 and f2d4a80)
   * - R10
     - Standby leakage per bit is expected over the stretch limit.
     - low
     - None. The leak bench prints the array's share beside the macro's.
     - leakage (stretch) at ff_hot
     - 30.7 nA per bit, the array 0.096 nA (stretch, not met; CI run of
       commit 2efef9f on the extracted array)
   * - R11
     - The error gate decides on its own late clock, so an SAE within its
       lag counts as a miss yet sets the fired latch, and fixed cuts miss
       that window.
     - medium
     - Four long-channel gates of guard on SAE into the fired latch, longer
       than the flag register's clock lag and aperture. Cuts are placed
       against the SAE time measured in the same run. A read whose SAE never
       rises is a miss.
     - flag rows at every corner, a unit test of the miss counter with an SAE
       that never rises
     - flag rows met at every corner (CI runs of commits fdbcaf2 and f2d4a80); unit test
       in ``tests/test_flag.py``
   * - R12
     - Calibrated rows passed with a failed calibration.
     - medium
     - ``macro.errors`` counts a raised fail and a ready later than 20 cycles
       after reset release.
     - macro errors, logic bench, model access over every code (not built
       yet)
     - unit tests in ``tests/test_macro.py``, and the logic bench's dies
       that pass only at code 0 and at no code, which end at code 0 without
       fail and with fail (``make logic``, commit 2560b70)
   * - R13
     - The array's analog configuration was said to fail the lock check.
     - none
     - No change, because the lock check only notes a configuration without
       a locked limits file of its own.
     - ``signoff run signoff/alsrep_array.toml --only lock``
     - not run, the array configuration is not built yet
   * - S1
     - A decoder that maps two addresses to one row passes a checkerboard,
       because aliased rows hold the same word.
     - high
     - ``macro.errors`` counts every access in which the wordlines that rise
       are not exactly the addressed row, from the saved wordlines.
     - macro errors
     - unit tests in ``tests/test_macro.py``, function_tt
   * - S2
     - Split and access are judged without the replica wordline and
       bitline-coupling capacitance that exists only in the assembled array.
     - high
     - Not built yet. The macro bench must use the extracted array, and the
       column bench its replica wordline and inter-column capacitances with
       the neighbours switching against the sensed line.
     - split, split_mismatch and access on extracted transistors
     - pending, the layout is not drawn yet
   * - S3
     - An SAE still high from the previous read, after a short low phase,
       set the fired latch at once and hid a miss.
     - medium
     - The fired latch sets only after SAE was seen low in the high phase
       (``low_seen`` in ``alsrep_error_gate``). The flag bench adds two
       consecutive reads with both phases at 1.2 ns.
     - flag_on_miss with the short reads
     - met at every corner (CI runs of commits fdbcaf2 and f2d4a80)
   * - S4
     - No bench made the dummy driver flip the replica cells, because they
       started at 0.
     - high
     - All eight switched replica cells start at 1 in the macro, flag and
       wlen benches, and ``macro.errors`` counts any not at 0 after the
       search's two writes and at the end. The dummy driver pull-down is
       4 um against eight pull-ups.
     - macro errors at every corner (fs_cold is the hard one). The column
       bench presets the state that the search's writes leave, so its
       replica cells start at 0.
     - function met at all five corners
   * - S5
     - A wordline could rise, and a write complete, after the wl_en pin fell
       just after the edge, because only the latched wl_en gated the rows.
     - high
     - ``wl_en_eff`` is the AND of the latched wl_en and the live pin, so
       wl_en may change only while clk is low, and the controller launches
       it on the falling edge. The wlen bench adds a write whose wl_en falls
       0.15 ns after the rising edge.
     - wl_en_blocks
     - met at all five corners
   * - R14
     - Read energy is 7.13 pJ at tt on the schematic against 7 pJ, and the
       extraction will add wire capacitance. The bitlines and sense nodes
       swing fully and seven replica wordlines each carry a row's load.
     - high
     - A breakdown by block group (energy bench), then lighter replica
       wordline loads and drivers, one dummy predecode line, smaller sense
       amplifier tail and latch devices, a lighter output latch and SAE
       driver. A read wordline reset was not built, because the low bitline
       is already at 0.24 V when SAE fires.
     - read_energy, ``make energy_breakdown``
     - 5.79 and 5.84 pJ at tt on the schematic (macro bench of commit
       1a9ac9a), 5.770 pJ at tt on the extracted array (CI run of commit
       4f2b082)
   * - R15
     - SAE follows RBL by the replica buffer's delay, so every code passes
       and the search always ends at code 6. RBL lacks the sense amplifier
       gate, write driver drain and part of the wire of a bitline.
     - medium
     - The analysis is in the design notes (SAE comes 242 ps after RBL
       trips while the bitline falls about 4 to 7 mV/ps). RBL carries a
       sense amplifier input as every bitline does, and the dummy driver's
       pull-down is a write driver's 1.5 um device (it was 4 um), so
       rbl's periphery matches a bitline's but for the replica buffer's
       first stage.
     - ``make code_sweep`` at ss_cold and ff_hot, ``make bitline_load``,
       ``make bitline_cap``, ``make replica_flip`` (recorded runs)
     - split 1.44 to 1.93 V at every code on the schematic (commit 7e5f163);
       c_rbl 18.31 fF against c_bl 17.88 fF at tt on the extracted array
       (+2.4%, commit bb2bb47; +11.7% with the 4 um pull-down); the code
       sweep has not run on the extraction
   * - R16
     - A blocked write never drives the bitlines, so a shorted wl_en series
       device only reads its row and wl_en_blocks stays at 0.
     - high
     - The wlen bench counts row and replica wordlines that rise above 10%
       of the supply in an access whose wl_en is low.
     - wl_en_no_wordline, planted fault ``wlen_short``
     - risen_wordlines 0 at all five corners, and the fault caught, in the
       CI run of commit 5eb4d3f
   * - R17
     - The macro leaks 34.4 nA a bit at ff_hot, 470 times the array's share,
       and no breakdown rules out a static path.
     - low
     - alsrep_core has one supply port for each block group, and the leak
       bench prints each group's current beside the total.
     - leakage (stretch), figures of the leak bench by group
     - 30.71 nA per bit at ff_hot, decoder 11.66, input 6.09, write 4.39,
       clock 4.33, replica 3.11 (commit 1a9ac9a); 30.72 nA per bit on the
       extracted array (CI run of commit 40b5094); no static path found, the
       array group's negative current not explained
   * - R18
     - The sign-off took 253 CPU minutes, over 120 minutes of CI on a
       2-core machine.
     - high
     - Measured first (``rusage`` of the macro at ss_cold and tt, recorded
       runs). The macro bench runs at a 1 ns largest step with reltol
       1.25e-3, the column tile bench at trtol 1 and 100 ps with two parses a
       sample, and the wlen bench at a 500 ps step, each kept with a
       comparison at tt and ss_cold within 1% (recorded runs). The
       subcircuit expansion once blamed for the whole-array column cost came
       from a run by hand without the simulator's start-up file (design
       notes). Newton tolerances, the iteration limit, Gear, a looser
       truncation tolerance and the flag bench at the macro's step were
       tried and not kept (recorded runs).
     - CI time and CPU minutes by bench in the README
     - unmet, out of reach after three recorded attempts: 274.6 CPU minutes
       in the CI run of commit 4f2b082 (pending)
   * - A1
     - Edge and tied cells are whole 6T cells that no preset reaches, so the
       operating point may leave both storage nodes at half the supply. The
       eight tied replica cells are interchangeable, so the extraction could
       not name their storage nets, and their presets stopped the leak bench.
     - medium
     - q of every edge and tied cell is strapped to vss, in the layout and in
       the schematic, so it holds 0 from power up.
     - lvs of alsrep_array, the leak bench on the extracted array
     - lvs passes and the leak bench runs on the extraction (34.37 nA a bit at
       ff_hot, commit f0f6a74)
   * - A2
     - A replica word line carries 7.7 fF of wire (3.6 fF with the present
       load column) against a row's 27 fF, so
       on the extraction it no longer rises with the addressed row.
     - low
     - Not fixed. The replica timing moves SAE against the row by the
       difference, and every split row is judged with it in place.
     - split, split_extracted, split_mismatch (tile bench with the
       extraction's wires)
     - dt_wl_ps 56.7 at tt with the 6.3 um loads (commit f0f6a74), and 68
       to 108 ps at the five corners with the scaled loads and drivers of
       the read energy work (CI run of commit 40b5094)
   * - A3
     - A whole-array column sample costs several CPU minutes, so the 50
       mismatch samples cannot run on the extracted array within the budget.
     - medium
     - split_mismatch stays on the column tile bench with the extraction's
       wire capacitance, and split_extracted runs the whole extracted core
       at every corner.
     - split_mismatch, split_extracted
     - open, listed as extracted_array in signoff/pending
   * - A4
     - The planted fault of the specification's plan, both bitcell
       pull-downs typed at the access width, leaves the read SNM at
       173.9 mV at sf_hot, above the 140 mV limit, so read_snm does not
       catch it. The cell's long pull-ups hold the read SNM up at a cell
       ratio of 1 (285.9 mV at the ratio of 2).
     - medium
     - Not fixed: the bitcell is not weakened to make the fault caught. The
       fault stays planted as ``pulldown_narrow`` and listed as a miss. The
       macro benches simulate the drawn array, so a change to the bitcell
       schematic reaches only the snm bench and the column tile bench.
     - planted fault ``pulldown_narrow`` (read_snm)
     - ``signoff sim signoff/alsrep.toml snm`` at the five corners on a
       patched copy of commit 99d82cc: 173.9 mV at sf_hot, 191.2 at ff_hot,
       275.4 at tt; listed miss in signoff/pending
