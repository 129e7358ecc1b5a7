Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
Findings R1 to R13 came from that review, S1 to S5 from a second reading of
the plan and the specification, and R14 to R18 from the review of the first
transistor macro and its waveforms. A1 to A3 were found while the array core
was drawn and extracted, and A4 when the planted faults were added. R19 to
R32 came from the review of the drawn array, the model and the logic, and of
the plan's next stage, and F1 to F3 were found while those findings were
repaired. Each row gives the failing case, its severity,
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
     - Column tile bench on the extracted tiles, row 8 of column 15: SAE
       within 2.4 ps and split within 2.4 mV in both polarities (commit
       421fd92). The whole-array column bench is within 5 ps but its split
       differs by -11.1 and +3.5 mV, under 1 ps of the bitline's slew and
       within the solver's own spread (recorded runs), so its split
       agreement is open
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

   * - R19
     - wl_en_no_wordline saw only the rows that its bench blocked (3, 5, 10,
       12, 6 and 0), so a shorted wl_en series device on row 7 passed.
     - medium
     - The wlen plan (``benches/make_wlen.py``) holds a blocked write on
       every row at code 7, so each blocked access also holds all eight
       replica wordlines down. Blocked cycles have a 2.5 ns high phase.
     - wl_en_no_wordline, ``tests/test_wlen_plan.py``, fault ``wlen_short``,
       and a recorded run of the same short on row 7
     - 0 risen wordlines at the five corners (commit 332afeb); the short on
       row 7 is caught at tt and ss_cold (patched copy of 332afeb); 0 risen wordlines at the five corners and ``wlen_short`` caught in the
       CI run of commit 9a740f7
   * - R20
     - The pull-down fault was entered only against read_snm, which cannot
       see it.
     - medium
     - A second entry of the same patch, ``pulldown_narrow_lvs``, fails lvs
       of alsrep_array. The read_snm entry stays as a listed miss. The cell
       is not weakened.
     - faults ``pulldown_narrow_lvs`` and ``pulldown_narrow``
     - ``pulldown_narrow_lvs`` caught by lvs, ``pulldown_narrow`` a listed miss
       of read_snm (CI run of commit 9a740f7)
   * - R21
     - The model's flag window left out the fired latch, miss gate and master
       gate, so at tt with a 3 ns clock it left 45 ps of margin where the
       circuit flagged.
     - medium
     - t_guard is found by bisection of the falling edge against SAE on the
       error gate with its real SAE and clock drive, to 1 ps. The model's flag
       was compared with every read of a flag bench run at each corner.
     - model bench, ``make model_flag``, ``make model_calibration``
     - every cut read agrees at every corner (flag bench runs of commit
       6341050) and the calibration was rerun (recorded runs), both with the
       error gate before F1. With F1's extra inverter on the guarded SAE the
       window is 0.605 ns (ff_hot) to 1.286 ns (ss_cold) in the CI run of
       commit 9a740f7, 45 to 135 ps wider, and the comparison and the
       calibration record have not been repeated
   * - R22
     - split_extracted read its second polarity after a cycle that left the
       high bitline low already.
     - low
     - The whole-array column bench reads row 8, writes the other value,
       reads row 0 and reads row 8 again, so each polarity follows a cycle
       that left its high bitline low.
     - split_extracted
     - 734.9 mV at fs_cold, the least over the five corners (CI run of commit
       9a740f7), pending while the periphery is not drawn
   * - R23
     - The model's characterisation decks drove rbl, the sense amplifier
       inputs and the clock generator's controls from ideal sources.
     - low
     - rbl is discharged by replica cells, each sense amplifier has a
       bitline pair with a cell and its precharge, and the controls come
       through buf_2.
     - model_agreement
     - model_agreement 1.08 to 2.33% at the five corners (CI run of commit
       9a740f7)
   * - R24
     - Two read energies in the datasheet, pending rows for a settled plan
       sentence and for a crossing that does not apply, JOBS from
       os.cpu_count(), a 19 kB README.
     - low
     - One figure from the CI run, the two rows removed (the crossing is in
       the datasheet's list of what is not checked), JOBS from the cores of
       the affinity mask and 3.6 GB a run, and a README that leaves run
       histories to the recorded runs.
     - README, datasheet, signoff/pending
     - JOBS gives 6 on this machine and 2 under ``taskset -c 0,1`` (commit
       9278415)
   * - R25
     - At ss_cold clock to wordline took 1.14 ns and SAE to dout 0.84 ns of
       the access, and the bitlines rose above the supply.
     - low
     - ``make read_path`` times each stage. SAE to dout is 0.22 ns in the
       sense amplifier, 0.36 ns in the output latch behind ``oen`` and
       0.26 ns in the driver. The excursion comes from ``pch_b`` at precharge
       off and, larger, from the sense amplifier's reset as SAE falls. It is
       over 0.1 V at tt (111 mV) and ff_hot (139.5 mV), and the sense
       amplifier outputs (240 mV) and rbl (-141 mV) go further. The junction
       currents are tens of picoamperes to 0.3 nA for under 1.5 ns a cycle,
       so the circuit was not changed (design notes).
     - ``make read_path`` and the read bench at every corner
     - open, forward bias over 0.1 V at tt and ff_hot (read bench of commit
       13c3d76)
   * - R26
     - The sign-off's cost follows its simulated cycles, and twelve macro
       runs paid the reset and search twelve times.
     - medium
     - One macro run a corner holds both patterns after one calibration and
       stops once its plan is done, the flag plan has the 14 steps that its
       rows need and also stops when done, and make check runs both
       configurations side by side.
     - CPU table in the README, cpu_budget
     - open: about 501 CPU minutes and 108.6 minutes on 8 cores in the CI run
       of commit 9a740f7, on a machine where a macro run takes 1.5 times as
       long as on that of the CI run of commit b641ce8 (286 CPU minutes and
       83 minutes there); cpu_budget
   * - R27
     - The budget could not be met at 200 CPU minutes or on 2 cores.
     - high
     - Budget restated at 250 CPU minutes and 40 minutes on 8 cores. The
       README states the 2-core shortfall.
     - CPU table in the README, cpu_budget
     - open: about 501 CPU minutes and 108.6 minutes on 8 cores in the CI run
       of commit 9a740f7, on a machine where a macro run takes 1.5 times as
       long as on that of the CI run of commit b641ce8 (286 CPU minutes and
       83 minutes there); cpu_budget
   * - R28
     - The column benches read row 15, not the critical row 8, and separate
       tiles lost the couplings of the assembled array.
     - medium
     - Both column benches read row 8 of column 15 in both polarities. The
       tile bench simulates the extracted tiles with the couplings of the
       assembled array (blb15 to rbl and bl15 to blb14, 0.253 fF each) as
       named capacitors.
     - split_mismatch, split_extracted
     - split_mismatch 611.8 mV at sample 45 and split_extracted 734.9 mV at
       fs_cold (CI run of commit 9a740f7)
   * - R29
     - A sense amplifier fault planted in its schematic stops being caught
       once the amplifier is drawn.
     - medium
     - While the amplifier is schematic, ``sa_pair_minimum`` (input pair at
       0.42/0.15 um) is caught by offset_sigma. The offset bench brackets
       +-400 mV so that the faulted samples give figures.
     - fault ``sa_pair_minimum``
     - offset sigma 92.41 mV with the patch (patched copy of commit 1c6350e);
       caught in the CI run of commit 9a740f7
   * - R30
     - The wire estimates between blocks sat in the leaves, and the clock
       generator's 30 fF on ``pch_b`` repeated the array's extracted wire.
     - medium
     - The estimates are capacitors of ``alsrep_core`` under their wires'
       names, and ``pch_b`` keeps 5 fF for the stretch outside the array.
     - macro figures before and after (recorded runs)
     - SAE 31 ps earlier at tt and 49 ps at ss_cold, from ``pch_b`` alone
       (commit 2767b76)
   * - R31
     - The benches' kit cells were simulated from their SPICE netlists.
     - low
     - buf_2, buf_4 and inv_1 are [[cell]] entries with parasitics "c".
     - signoff's source column
     - access 0.5% and SAE 3.4 ps later at tt (commit 685d8c5)
   * - R32
     - The controller's SDC took core_flag and core_dout 0.2 ns after the
       falling edge, with no measurement behind it.
     - low
     - The flag bench prints the flag's delay from the falling edge and the
       macro bench the earliest dout change after the rising edge.
       core_dout is constrained from the rising edge (1.01 to 2.35 ns) and
       core_flag from the falling edge (0.15 to 0.48 ns).
     - flow bench, datasheet pin timing
     - setup slack 1.273 ns, hold slack 0.267 ns (CI run of commit 9a740f7)
   * - F1
     - The error gate's low-seen latch took SAE after one guard stage and the
       fired latch after four, so after a 1.2 ns low phase a stale SAE still
       in the guard set the fired latch and a read whose SAE never rose was
       not flagged (at ff_hot and tt).
     - medium
     - Low-seen takes the guarded SAE through one more inverter. The flag
       bench ends with a no-wordline cut after a 1.2 ns low phase.
     - flag_on_miss
     - flag_on_miss 0 at the five corners (CI run of commit 9a740f7); with the
       old gate the last cut at ff_hot was an unflagged miss (recorded runs)
   * - F2
     - The flag bench took a read as nominal only within 2% of the half
       period, while the bench buffers stretch the core pin's high phase by
       up to 3.2% at ss_cold, so flag_calibrated counted no read there.
     - medium
     - Nominal within 10%, every cut or short phase being over 60% short.
     - flag_calibrated, ``tests/test_flag.py``
     - flag_calibrated 0 at the five corners, the nominal reads at ss_cold
       counted (CI run of commit 9a740f7)
   * - F3
     - The combined macro run that read both halves from row 0 up had no
       read right after a block of writes, whose dout is the slowest, so its
       access came out 0.9% low.
     - low
     - The checkerboard is read from row 1 up and then row 0, and the inverse
       from row 0 up.
     - access
     - within 2 ps of the worse separate run at tt and ss_cold (commit
       1d02b8a)
