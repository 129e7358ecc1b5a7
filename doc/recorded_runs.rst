Recorded runs
=============

These runs are too long for CI or compare two benches. Most are make targets.
The figures below are copied from the logs of the runs named, all on the
schematic. The macro runs before the section on where the sign-off time goes
used a 100 ps TSTEP and trtol 1. The macro bench now runs at trtol 1 with a
1 ns largest step and reltol 1.25e-3.

Pilot of the macro deck
-----------------------

``make pilot`` runs 20 ns (two cycles at 10 ns) of the macro deck at ss_cold.
Its measurement script stops with "fewer than two writes", which is expected
for two cycles, so only the time is used.

.. list-table::
   :header-rows: 1

   * - Run
     - simulated
     - time points
     - elapsed (s)
   * - ss_cold, pattern 0, 10 ns period
     - 20 ns
     - 400
     - 38.6
   * - ss_cold, pattern 1, 10 ns period
     - 20 ns
     - 400
     - 38.8
   * - ss_cold, pattern 0, 5 ns period
     - 10 ns
     - 301
     - 33.1

About 20 s of each is reading the netlist. The two pilot cycles are reset
cycles with no access, so the pilot understates an access cycle. The whole
41-cycle macro runs took 13 to 15 minutes each at every corner, the 200 MHz
runs 12.4 minutes, the flag runs 8 minutes, the wlen runs 2 minutes and one
sample of the column bench 1 minute (file times of the runs of
``signoff sim`` named in this file and in the design notes). That keeps
every run under the 25 minutes of the plan, but the whole sign-off comes to
253 CPU minutes in the CI run of commit f2d4a80, over the plan's 200 (see the README).

The cycle counts of the benches follow the plan (41 cycles of the macro bench,
23 cycles and 25 ns of the flag bench, 10 cycles of the wlen bench). The time
of each run of the whole sign-off is in the CI section of the README.

Replica cells from 1 and from 0
-------------------------------

``make replica_start`` runs the macro bench at tt, pattern 0, with the eight
switched replica cells preset to 0 and to 1. The search must end at the same
code both ways, because its first two writes run at code 7 and the dummy
driver writes all eight cells.

.. list-table::
   :header-rows: 1

   * - Replica cells at start
     - errors
     - code
     - access (ns)
     - split (mV)
     - SAE (ns)
   * - 0
     - 0
     - 6
     - 1.3746
     - 1480.2
     - 0.9747
   * - 1
     - 0
     - 6
     - 1.3743
     - 1481.5
     - 0.9745

Both runs end at code 6 with no errors, and the 200 MHz runs of the same
target agree (code 6, no errors). The runs are
``signoff sim signoff/alsrep.toml macro --corner tt --at replica_start=0 --at pattern=0``
and the same with ``replica_start=1``.

Column bench against the macro bench
------------------------------------

``make column_against_macro`` runs the column bench at tt without mismatch
and the macro bench at tt. At the same code their SAE time and split must
agree within 5 ps and 3 mV. The macro figures below are the reads of row 15,
column 15, in the macro runs at tt of the CI run of commit fdbcaf2, so that
both benches look at the same cell in both polarities.

.. list-table::
   :header-rows: 1

   * - Bench
     - code
     - SAE after clk (ps)
     - split of column 15 (mV)
   * - column, row 15 holding 1 and 0
     - 6
     - 976.4
     - 1506.8 (smaller of the two)
   * - macro, pattern 0 (row 15 holds 0xAAAA)
     - 6
     - 974.5
     - 1513.9
   * - macro, pattern 1 (row 15 holds 0x5555)
     - 6
     - 975.1
     - 1514.4

SAE agrees within 2 ps, inside the 5 ps. The split differs by 7 mV, over the
3 mV. At SAE the discharged bitline falls by about 5 mV a picosecond, so 3 mV
asks the two benches to agree within 0.6 ps on the wordline, and a split of
1.5 V makes that criterion far tighter than it was meant to be at 160 mV. The
column run is ``signoff sim signoff/alsrep.toml column --corner tt --samples 0``
of commit f2d4a80.

The column bench first used lumped stand-ins for the fifteen columns that it
leaves out, and ran at a 100 ps TSTEP. It then put SAE 40 ps late and the
split 55 mV low. It now has a 20 ps TSTEP and keeps, for each of those columns,
its precharge, its input latch, the two cells of the rows that are read and
its sense amplifier on a bitline pair of its own. The macro bench was checked
for the same step effect over its first six cycles at tt: at 20 ps and at
100 ps its SAE and dout times differ by 2 ps at most, because the
co-simulation bridges place breakpoints at every edge.

Cost of one macro run
---------------------

One macro run of commit 7e5f163 was measured at ss_cold and at tt, pattern 0,
10 ns period, with ``rusage all`` in place of ``rusage totalcputime`` in
``benches/macro.sp`` (the only change). The command was
``signoff sim signoff/alsrep.toml macro --corner ss_cold --at pattern=0 --at period_ns=10``,
and the same with ``--corner tt``. The two ran side by side while other
simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure of ``rusage all``
     - ss_cold
     - tt
   * - accepted time points
     - 10,234
     - 10,589
   * - rejected time points
     - 3,573
     - 3,423
   * - transient iterations
     - 56,045
     - 55,313
   * - device load time (s)
     - 426.8
     - 420.7
   * - matrix factor and solve time (s)
     - 93.2
     - 90.1
   * - transient analysis time (s)
     - 600.9
     - 592.8
   * - total elapsed time (s)
     - 613.5
     - 606.3

Device evaluation takes 70% of the run, and every time point costs about four
Newton iterations, so the cost follows the iteration count. A quarter of the
time points are rejected. Reading and expanding the netlist takes 16 s.
The largest step of 100 ps sets a floor of 4,100 points over the 410 ns run,
and the truncation error at trtol 1, which ngspice imposes because of the
bridges, sets the rest.

Solver settings of the macro bench
----------------------------------

Each setting was run as a copy of ``benches/macro.sp`` under another bench
name, pattern 0, 10 ns period, with the same command as above. Iterations are
the fairer measure of cost, because the analysis times moved with the load
of the shared machine. A setting is kept only when every figure lies within
1% (or 2 ps) of trtol 1 at both corners.

.. list-table::
   :header-rows: 1

   * - Setting, corner
     - iterations
     - access (ns)
     - split (mV)
     - SAE (ns)
     - dt_wl (ps)
     - energy (pJ)
   * - 100 ps, trtol 1, tt (reference)
     - 55,313
     - 1.3743
     - 1481.49
     - 0.9745
     - 15.93
     - 7.0878
   * - 250 ps, trtol 1, tt
     - 51,526
     - 1.3743
     - 1481.78
     - 0.9744
     - 16.12
     - 7.0890
   * - 100 ps, xtrtol 2, tt
     - 45,351
     - 1.3822
     - 1472.27
     - 0.9793
     - 17.23
     - 7.0964
   * - 250 ps, xtrtol 2, tt
     - 42,001
     - 1.3845
     - 1472.38
     - 0.9790
     - 17.30
     - 7.0975
   * - 1 ns, xtrtol 2, abstol 1e-10, tt
     - 40,456
     - 1.3822
     - 1472.36
     - 0.9794
     - 17.27
     - 7.0964
   * - 100 ps, trtol 1, ss_cold (reference)
     - 56,045
     - 2.1063
     - 1429.89
     - 1.4795
     - 21.07
     - 5.6167
   * - 250 ps, xtrtol 2, ss_cold
     - 44,546
     - 2.1254
     - 1416.79
     - 1.4874
     - 22.68
     - 5.6215
   * - 1 ns, xtrtol 2, abstol 1e-10, ss_cold
     - 44,115
     - 2.1275
     - 1416.87
     - 1.4874
     - 22.65
     - 5.6217
   * - 100 ps, trtol 1, ss_cold, pattern 1 (reference)
     - 56,319
     - 2.1101
     - 1436.18
     - 1.4796
     - 21.09
     - 5.6517
   * - 250 ps, xtrtol 2, ss_cold, pattern 1
     - 44,708
     - 2.1277
     - 1416.77
     - 1.4874
     - 22.68
     - 5.6572

Every run read all 16 words with no error and calibrated to code 6. The
largest step alone moves no figure at tt. With pattern 0, xtrtol 2 moves
access by 0.74% at tt and 0.91% at ss_cold, the split by 0.62% and 0.92%,
SAE by 0.46% and 0.53%, dt_wl by 1.4 ps and 1.6 ps and the energy by 0.14%
at most, and it saves 21 to 24% of the iterations. With pattern 1 at
ss_cold (``--at pattern=1``) it lowers the split by 1.35%, so xtrtol 2 was
not kept. The 1 ns step with abstol 1e-10 saves little more and moves access
at ss_cold by 1.01%, so it was dropped as well. The trtol that the bridges
impose sets most of the cost, and no looser value tried keeps the split
within 1%. The 250 ps step alone was
compared at tt only (its ss_cold run was not finished), so the deck keeps
100 ps.

The flag bench has the same bridges. With a 250 ps TSTEP and xtrtol 2 its
run at tt took 25,843 iterations against 33,484, but it counted 6 misses
against 5, because its cut reads close 20 ps either side of SAE
(``signoff sim signoff/alsrep.toml flag --corner tt``, the setting as a copy
of the deck, commit 7e5f163). Every flag row still held (no unflagged miss,
no false flag), but a changed count means that a cut read moved across SAE,
so the flag deck was not changed.

Column bench final runs
-----------------------

A column sample runs the search (a read of row 0, then row 15, at each code
tried) and then two final runs at the calibrated code, one for each value held
in row 15. Only the search uses the read of row 0, which moves dout for its
pass test. A trial deck whose final runs read row 15 in their first cycle from
the operating point, and stop at 7 ns in place of 17 ns, was compared with the
deck of commit 7e5f163 over the first two mismatch samples at ss_cold
(``signoff sim signoff/alsrep.toml column --corner ss_cold --samples 2``,
the trial as a copy of the deck).

.. list-table::
   :header-rows: 1

   * - Sample
     - split, 7e5f163 (mV)
     - split, trial (mV)
     - SAE, 7e5f163 (ns)
     - SAE, trial (ns)
     - elapsed, 7e5f163 (s)
     - elapsed, trial (s)
   * - 1
     - 1148.32
     - 1166.46
     - 1.48752
     - 1.48718
     - 36.1
     - 24.9
   * - 2
     - 1474.49
     - 1487.68
     - 1.47779
     - 1.47734
     - 43.4
     - 25.7

The trial saves about a third of each sample, but it raises the split by 1.6%
and 0.9%. SAE agrees within 0.5 ps, so the difference is in the bitlines: a
read from the operating point starts from a cleaner precharge than a read that
follows another, which is the case in the macro bench. The deck was not
changed.

wl_en_no_wordline and its planted fault
---------------------------------------

The wlen bench now saves the eight replica wordlines as well, and
``alsrep.wlen`` prints ``risen_wordlines``, the number of row and replica
wordlines that rise above 10% of the supply in an access whose wl_en is low
at the request. The command was
``signoff sim signoff/alsrep.toml wlen --corner tt`` on the working tree of
commit 7e5f163 with these changes.

.. list-table::
   :header-rows: 1

   * - Netlist
     - flips
     - written
     - risen_wordlines
     - highest line in a blocked access
   * - design
     - 0
     - 16
     - 0
     - rwl0 at 0.4% of the supply
   * - ``faults/wlen_short.patch`` applied
     - 0
     - 16
     - 1
     - wl10 at 100% of the supply (blocked write of row 10)

The faulted run was made in a copy of the worktree (``cp -r`` to /tmp, then
``patch -p1 < faults/wlen_short.patch``). Its shorted row raised its
wordline fully in the blocked write and flipped no cell, so ``wl_en_blocks``
stays at 0 and only ``wl_en_no_wordline`` fails. Each wlen run took 86 s.
The design was also run at ss_cold, ff_hot, sf_hot and fs_cold with
``--corner``, and each gave 0 flips, 16 bits written and 0 risen wordlines.
The faulted copy was run at tt alone, and ``signoff run`` with the fault
entry was not made.

Replica code sweep
------------------

``make code_sweep`` runs ``benches/read.sp`` (three reads of rows 0, 15 and 0
with the code tied) at every code, at ss_cold and ff_hot, through
``benches/code_sweep.toml``, and prints the table below with
``python3 -m alsrep.sweep``. The figures are the worse of the second and third
reads, in which every dout bit changes: SAE after the addressed wordline (both
at half the supply), the smallest bitline split at SAE, and access from the
clock at the core pin. Code c enables c + 1 replica cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - SAE after WL (ps)
     - split (mV)
     - access (ns)
   * - ss_cold
     - 0
     - 732.9
     - 1660.6
     - 2.3973
   * - ss_cold
     - 1
     - 565.8
     - 1615.4
     - 2.2313
   * - ss_cold
     - 2
     - 508.4
     - 1570.2
     - 2.1734
   * - ss_cold
     - 3
     - 479.4
     - 1535.6
     - 2.1442
   * - ss_cold
     - 4
     - 458.7
     - 1503.7
     - 2.1232
   * - ss_cold
     - 5
     - 445.0
     - 1478.2
     - 2.1106
   * - ss_cold
     - 6
     - 435.9
     - 1460.7
     - 2.1002
   * - ss_cold
     - 7
     - 429.0
     - 1444.6
     - 2.0938
   * - ff_hot
     - 0
     - 339.4
     - 1928.8
     - 1.1906
   * - ff_hot
     - 1
     - 267.4
     - 1811.4
     - 1.1188
   * - ff_hot
     - 2
     - 241.9
     - 1733.0
     - 1.0931
   * - ff_hot
     - 3
     - 228.5
     - 1679.1
     - 1.0797
   * - ff_hot
     - 4
     - 218.3
     - 1633.5
     - 1.0704
   * - ff_hot
     - 5
     - 212.0
     - 1602.9
     - 1.0637
   * - ff_hot
     - 6
     - 207.1
     - 1572.6
     - 1.0586
   * - ff_hot
     - 7
     - 203.3
     - 1553.6
     - 1.0551

The run is of the working tree of commit 7e5f163 with this bench added, on the
schematic. The first ss_cold pass stopped in its post script, which then
required a rising edge after the last read; the script was fixed and rerun on
the eight raw files of those runs, and the ff_hot runs used the fixed script.
At code 6 the read bench agrees with the macro bench at ss_cold within 7 ps on
access (2.1002 against 2.1063 ns).

Where the sign-off time goes
----------------------------

One run of the macro, flag and wlen benches was made at tt and at ss_cold on
the working tree of commit 40eb6ad, and one column sample at ss_cold, with
``rusage all`` in place of ``rusage totalcputime`` (the column deck with a
count after each run) as a copy of the deck under another bench name, whose
figures equal the deck's. The offset and leak benches, 3.6 CPU minutes
together in CI, were not measured. The
macro runs are ``signoff sim signoff/alsrep.toml macro --corner tt,ss_cold
--at pattern=0 --at period_ns=10``, unchanged. Times are the CPU seconds that
ngspice reports. Six to eight other simulations shared the eight cores, so a
time can be 15% off, and the iteration count is the steadier measure of cost.

.. list-table::
   :header-rows: 1

   * - Run
     - parse and expansion (s)
     - analysis (s)
     - accepted points
     - rejected points
     - iterations
     - total (s)
   * - macro, tt, pattern 0
     - 13.7
     - 649.7
     - 10,589
     - 3,423
     - 55,313
     - 663.7
   * - macro, ss_cold, pattern 0
     - 13.3
     - 639.5
     - 10,234
     - 3,573
     - 56,045
     - 653.0
   * - flag, tt
     - 11.5
     - 469.0
     - 6,355
     - 2,065
     - 33,484
     - 480.7
   * - flag, ss_cold
     - 12.9
     - 464.7
     - 6,092
     - 2,142
     - 33,573
     - 477.8
   * - wlen, tt
     - 13.0
     - 74.6
     - 1,479
     - 131
     - 6,513
     - 87.7
   * - wlen, ss_cold
     - 12.6
     - 77.9
     - 1,414
     - 106
     - 6,382
     - 90.6
   * - column, ss_cold, sample 1 (four parses, three runs)
     - 7.3
     - 35.2
     - 2,661 tried
     - not counted
     - 9,351
     - 42.5

The macro and flag runs spend 97% of their time in the analysis, and 70% of
that in device evaluation. Their cost follows the iteration count, about four
a point, and a quarter of the points tried are rejected. trtol 1, which
ngspice imposes because of the bridges, sets the steps at every clock edge.
The flag run ends with three idle cycles after its plan (231 to 255 ns at
ss_cold, about 440 points). Parsing and expanding the netlist takes 12 to
14 s a run, a seventh of a wlen run, whose other points are half quiet steps
at its 100 ps limit (trtol 7, no bridges). A column sample parsed its netlist
four times (3.6 s, then 1.2 s before each of its three runs) and each run
took 887 points, nearly all at its 20 ps limit.

Macro bench at a 1 ns step and reltol 1.25e-3
---------------------------------------------

A read cycle of the macro bench at tt takes about 265 points: about 97 in the
2 ns after the rising edge, 88 in the 2 ns after the falling edge, and about
40 quiet steps at the 100 ps limit. A reset or idle cycle takes about 195.
The run held 40 cycles (two of reset, five of the search, 32 accesses and
one idle cycle) and the first 5 ns of a 41st. Only the checks of an idle
cycle (no wordline, no dout change) read past the rising edge that ends the
last read. Two settings and one cut were compared, each as a copy of
``benches/macro.sp`` under another bench name, with ``signoff sim ...
--corner tt,ss_cold --at pattern=0,1 --at period_ns=10`` on the working tree
of commit 40eb6ad:

- the run ends at 400 ns, before the falling edge of the idle cycle, in place
  of 410 ns, so the idle cycle keeps its high phase. This alone changes no
  point before 400 ns;
- the largest step is 1 ns in place of 100 ps (TSTEP);
- ``.options reltol=1.25e-3`` in place of 1e-3. trtol stays at 1 under the
  bridges, and xtrtol takes whole numbers only, so reltol is the finer control
  of the truncation error. It also loosens the Newton test by the same factor.

The reference for ss_cold, pattern 1 is the run of commit 7e5f163 in
"Solver settings of the macro bench" above. The three other references were
run again on 40eb6ad and gave the figures of 7e5f163 to the last digit at tt
and ss_cold, pattern 0. CPU times are those that ngspice reported while six to
eight other simulations shared the machine, so they scatter by about 10% for
equal work, and the iteration counts are the measure used for the budget.

.. list-table::
   :header-rows: 1

   * - Setting, corner, pattern
     - errors
     - access (ns)
     - split (mV)
     - SAE (ns)
     - dt_wl (ps)
     - energy (pJ)
     - iterations
     - CPU (s)
   * - 100 ps to 410 ns, tt, 0 (reference)
     - 0
     - 1.3743
     - 1481.49
     - 0.9745
     - 15.93
     - 7.0878
     - 55,313
     - 663.7
   * - 1 ns to 400 ns, tt, 0
     - 0
     - 1.3743
     - 1481.90
     - 0.9744
     - 16.10
     - 7.0886
     - 49,505
     - 562.2
   * - 1 ns, reltol 1.5e-3, tt, 0
     - 0
     - 1.3774
     - 1477.16
     - 0.9763
     - 16.42
     - 7.0939
     - 43,220
     - 528.7
   * - 1 ns, reltol 1.25e-3, tt, 0
     - 0
     - 1.3768
     - 1480.30
     - 0.9750
     - 16.40
     - 7.0894
     - 47,060
     - 844.8
   * - 100 ps to 410 ns, tt, 1 (reference)
     - 0
     - 1.3805
     - 1480.84
     - 0.9748
     - 15.93
     - 7.1278
     - 55,497
     - 667.3
   * - 1 ns to 400 ns, tt, 1
     - 0
     - 1.3805
     - 1481.79
     - 0.9744
     - 16.11
     - 7.1287
     - 49,466
     - 572.0
   * - 1 ns, reltol 1.25e-3, tt, 1
     - 0
     - 1.3813
     - 1480.36
     - 0.9751
     - 16.35
     - 7.1295
     - 47,149
     - 865.8
   * - 100 ps to 410 ns, ss_cold, 0 (reference)
     - 0
     - 2.1063
     - 1429.89
     - 1.4795
     - 21.07
     - 5.6167
     - 56,045
     - 653.0
   * - 1 ns to 400 ns, ss_cold, 0
     - 0
     - 2.1016
     - 1439.72
     - 1.4794
     - 21.06
     - 5.6177
     - 53,399
     - 605.9
   * - 1 ns, reltol 1.5e-3, ss_cold, 0
     - 0
     - 2.1115
     - 1428.13
     - 1.4814
     - 23.01
     - 5.6172
     - 45,695
     - 527.1
   * - 1 ns, reltol 1.25e-3, ss_cold, 0
     - 0
     - 2.1053
     - 1433.55
     - 1.4819
     - 21.07
     - 5.6170
     - 49,003
     - 651.7
   * - 100 ps to 410 ns, ss_cold, 1 (reference, 7e5f163)
     - 0
     - 2.1101
     - 1436.18
     - 1.4796
     - 21.09
     - 5.6517
     - 56,319
     - not recorded
   * - 1 ns to 400 ns, ss_cold, 1
     - 0
     - 2.1070
     - 1435.21
     - 1.4794
     - 21.38
     - 5.6530
     - 53,414
     - 622.0
   * - 1 ns, reltol 1.25e-3, ss_cold, 1
     - 0
     - 2.1081
     - 1433.84
     - 1.4819
     - 21.04
     - 5.6526
     - 48,992
     - 641.7

Every run read all 16 words with no error and calibrated to code 6. With
the 1 ns step and reltol 1.25e-3, which ``benches/macro.sp`` now uses, the
largest changes against the references are 0.26% on the split (ss_cold,
pattern 0), 0.18% on access (tt, pattern 0), 2.4 ps or 0.16% on SAE
(ss_cold), 0.47 ps on dt_wl (tt) and 0.02% on the energy, so every figure
lies within 1%. The iterations fall by 15% at tt and 13% at ss_cold. The
tt runs of this setting ended while the machine was at its busiest, which is
why their CPU times are the highest of the table.

reltol 1.5e-3 saved 22% at tt and 18% at ss_cold, but moved dt_wl by
1.94 ps at ss_cold, against the 2 ps allowed, so it was not kept and its
pattern 1 runs were not made. The 1 ns step alone saved 10.5% at tt and 5% at
ss_cold.

The split at ss_cold is the smallest of 256 bitline pairs over 16 reads, and
the split of single reads moves by up to 14 mV between two runs that differ
only in their time steps (1429.9 to 1467.4 mV over the reads of the pattern 0
reference, 1439.7 to 1464.9 mV with the 1 ns step alone). The worst read can
change from one run to the next, so the split figure scatters by about 0.7%
at ss_cold whatever the setting, which is most of the 1% allowed.

The controller's d_cosim delay of 200 ps was chosen as four times the old
largest step (design notes). With 1 ns steps no run of this table, and none
of the two 200 MHz runs below, printed a time reversal, because the
controller's outputs follow clock edges, which are breakpoints with short
steps around them.

The 200 MHz runs of the ``speed_200`` row were made on the deck of this
commit with ``signoff sim signoff/alsrep.toml macro --corner tt --at
pattern=0,1 --at period_ns=5``. Both read every word with no error (errors 0,
code 6) and took 44,670 and 44,841 iterations, against 47,289 with the 1 ns
step alone (pattern 0). No 200 MHz reference was run at 100 ps, so their
saving is not measured.

Column bench at trtol 1 with two parses
---------------------------------------

The column deck ran each trial and each final run from a fresh parse, with a
20 ps largest step at ngspice's default trtol of 7. Nearly every point lay
at the 20 ps limit, quiet parts of the cycle included. It now runs at trtol 1
with a 100 ps largest step, the setting of the macro bench, and three changes
cut its parses and its final runs:

- the first trial runs the deck as parsed (code 7, row 15 holding 1), with no
  reset before it;
- a new code is set with ``alter`` on the three code sources, so the trials
  and the first final run share one parse, and only the second polarity,
  whose storage is preset by ``.ic``, is reset;
- a final run stops 3 ns after its second rising edge, before the falling
  edge, and counts SAE as fired only when it rises by then.

The runs are ``signoff sim signoff/alsrep.toml column --corner ss_cold
--samples 5`` and ``--corner tt --samples 0``, on the deck of commit 40eb6ad
(with rusage lines after each run, as a copy under another bench name) and on
the deck of this commit. A copy with only the new step and tolerance gave the
same figures as the deck of this commit to the last digit printed (samples 1
and 2 at ss_cold, and tt), so the reuse of the parse and the shorter final
runs change no figure.

.. list-table::
   :header-rows: 1

   * - Run
     - split, 40eb6ad (mV)
     - split, this commit (mV)
     - SAE, 40eb6ad (ns)
     - SAE, this commit (ns)
     - iterations, 40eb6ad
     - iterations, this commit
   * - ss_cold, sample 1
     - 1148.32
     - 1152.34
     - 1.48752
     - 1.49005
     - 9,351
     - 6,814
   * - ss_cold, sample 2
     - 1474.49
     - 1471.78
     - 1.47779
     - 1.47968
     - 9,434
     - 6,848
   * - ss_cold, sample 3
     - 1409.26
     - 1402.52
     - 1.46932
     - 1.47129
     - 9,394
     - not counted
   * - ss_cold, sample 4
     - 1151.72
     - 1149.64
     - 1.46095
     - 1.46098
     - 9,404
     - not counted
   * - ss_cold, sample 5
     - 1318.22
     - 1316.46
     - 1.46400
     - 1.46420
     - 9,438
     - not counted
   * - tt, no mismatch
     - 1506.79
     - 1504.74
     - 0.97641
     - 0.97441
     - 9,425
     - 6,561

The split moves by 0.48% at most and SAE by 2.5 ps (0.17%), so every figure
lies within 1%, and the smallest split of the five samples moves from
1148.32 to 1149.64 mV. The iterations of samples 3 to 5 with the new deck
were not counted, because the deck itself has no count after each run. SAE
at tt now agrees with the macro bench (0.9745 ns, pattern 0) within 0.1 ps,
where the 20 ps step put it 2 ps late. Every run calibrated to code 6 with
no fail. A sample now parses twice (3.6 s and 1.2 s here) in
place of four times, and its three runs take 2,464, 2,175 and 2,175
iterations in place of about 3,120 each. At the rate of the old runs that is
31 s a sample in place of 42.5 s, 28% less. The 154 s of parse once measured on the
whole array came from a run by hand without the simulator's start-up file
(design notes), so the saving there is no larger than here.

wlen bench at a 500 ps step
---------------------------

Half of the points of a wlen run at 100 ps were quiet steps at that limit, and
the deck has no bridges, so it runs at ngspice's default trtol of 7. The
largest step is now 500 ps. The figures are counts, so the table also gives
the highest row or replica wordline in an access whose wl_en is low, which
must stay far under the 10% of ``risen_wordlines``. The runs are ``signoff sim
signoff/alsrep.toml wlen --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`` of this
commit, and the 100 ps runs are the deck of 40eb6ad at tt and ss_cold (as a
copy with ``rusage all``).

.. list-table::
   :header-rows: 1

   * - Corner
     - flips, written, risen
     - highest blocked line, 100 ps
     - highest blocked line, 500 ps
     - iterations, 100 ps
     - iterations, 500 ps
     - CPU, 100 ps (s)
     - CPU, 500 ps (s)
   * - tt
     - 0, 16, 0
     - rwl0 at 0.441%
     - rwl0 at 0.442%
     - 6,513
     - 4,830
     - 87.7
     - 65.7
   * - ss_cold
     - 0, 16, 0
     - rwl0 at 0.268%
     - rwl0 at 0.267%
     - 6,382
     - 4,853
     - 90.6
     - 64.3
   * - ff_hot
     - 0, 16, 0
     - not run
     - rwl0 at 0.554%
     - not run
     - 4,704
     - not run
     - 66.7
   * - sf_hot
     - 0, 16, 0
     - not run
     - rwl0 at 0.502%
     - not run
     - 4,582
     - not run
     - 63.6
   * - fs_cold
     - 0, 16, 0
     - not run
     - rwl0 at 0.411%
     - not run
     - 5,159
     - not run
     - 70.1

The counts equal those of commit 5eb4d3f at every corner (README). The planted fault
is still caught: with ``faults/wlen_short.patch`` applied to a copy of this
tree, ``signoff sim signoff/alsrep.toml wlen --corner tt`` gave 0 flips, 16
bits written and 1 risen wordline (wl10 at 100% of the supply in its blocked
write), so wl_en_no_wordline fails as it must. The faulted copy was run at tt
alone.

CPU budget by bench
-------------------

The first column is the CPU time of each bench in the clean-clone CI run of
commit 5eb4d3f (README), whose benches equal those of 40eb6ad. The second
scales each bench by the ratio of its cost after and before the changes
above: the iteration counts for the macro and wlen benches (with the parse of
about 13 s a run kept fixed for wlen), and the parses and iterations of a
sample for the column bench. The macro ratio is the mean of the four runs
compared (0.85 at tt, 0.87 at ss_cold), applied to all twelve runs, since
the runs at ff_hot, sf_hot and fs_cold and the 200 MHz runs have no
reference count. No whole ``signoff run`` was made with these changes, so
the second column is an estimate. CI times scatter as well: the CI run of
commit f2d4a80 took 253 CPU minutes with the same solver settings (README).

.. list-table::
   :header-rows: 1

   * - Bench
     - runs
     - CI of 5eb4d3f (CPU min)
     - ratio
     - with this commit, estimated (CPU min)
   * - macro
     - 12
     - 113.6
     - 0.86
     - 97.7
   * - column
     - 50 samples
     - 36.5
     - 0.72
     - 26.3
   * - flag
     - 5
     - 35.5
     - 1
     - 35.5
   * - wlen
     - 5
     - 7.6
     - 0.79
     - 6.0
   * - fault wlen_short
     - 5
     - 7.8
     - 0.79
     - 6.2
   * - offset, leak, snm
     - 50, 1, 5
     - 3.7
     - 1
     - 3.7
   * - total
     -
     - 204.6
     -
     - 175.4

The total stays over the 180 CPU minutes allowed, so ``cpu_budget`` stays on
the pending list.

Whole-array column bench
------------------------

``benches/array_column.sp`` reads the critical column of the whole core on
the extracted array, for the ``split_extracted`` row. Its first form made
one run for each tried code and a second for the kept code at a 20 ps step.
The form kept makes a single run of five cycles (two trial reads at the
tried code, then a read, a write and a read of row 15 at the kept code) at a
100 ps step with trtol 1. Runs at tt with ``signoff sim`` on a machine
shared with six other runs, so the times are only a guide:

.. list-table::
   :header-rows: 1

   * - Form
     - split (mV)
     - SAE after clock (ns)
     - code
     - wall time (s)
   * - two runs, 20 ps (commit f0f6a74, ``signoff sim signoff/alsrep_array.toml column --corner tt``)
     - 1217.73
     - 0.99806
     - 6
     - 429
   * - one run, 100 ps, trtol 7
     - 1248.44
     - 1.0576
     - 6
     - 203
   * - one run, 100 ps, trtol 1 (kept)
     - 1217.8
     - 0.99628
     - 6
     - 288

The last two were run together as two benches of one configuration
(``signoff sim build/acv.toml column column_t1 --corner tt``, a
configuration that included ``signoff/alsrep_array.toml`` and the trtol 1
copy of the deck). At trtol 7 SAE moved by 60 ps, so trtol 1 is kept, which
holds the split within 0.01% and SAE within 2 ps of the first form. No
comparison at ss_cold was run.

Read energy by block group
--------------------------

``make energy_breakdown`` runs the energy bench (``benches/energy.sp``) through
``benches/energy.toml``, which no sign-off runs. The bench holds the core
alone with code tied to 6, the code that every corner calibrates to, and
reads rows 1 to 6 of pattern 0 after one idle cycle. alsrep_core has one
supply port for each block group, and the bench feeds each through its own
zero-volt source from the core supply. ``alsrep.energy`` integrates vdd times
each source's current from one rising edge to the next, and the core's total
as ``alsrep.macro`` does. The first read is left out because it follows the
idle cycle.

.. list-table::
   :header-rows: 1

   * - Group
     - Blocks
     - before (pJ)
     - after (pJ)
   * - array
     - cells, precharge, replica column, replica wordline loads
     - 1.132
     - 1.133
   * - replica
     - replica select and drivers, dummy driver, replica buffer
     - 1.113
     - 0.780
   * - decoder
     - predecode and row drivers
     - 0.313
     - 0.312
   * - clock
     - clock generator
     - 1.084
     - 1.057
   * - input
     - 25 input latches
     - 0.143
     - 0.139
   * - sense
     - 16 sense amplifiers
     - 1.437
     - 1.136
   * - output
     - 16 output latches
     - 1.165
     - 1.064
   * - write
     - 16 write drivers
     - 0.001
     - 0.001
   * - error
     - error gate
     - 0.213
     - 0.213
   * - total
     -
     - 6.601
     - 5.833

The first column is the tree of commit cf3c74d, whose circuit is that of
the earlier cuts (half-size replica drivers, 3.78 um replica wordline loads,
lighter output latch), run with ``signoff sim benches/energy.toml energy
--corner tt --at pattern=0``. The second is commit 1a9ac9a, run by ``make
energy_breakdown`` (the same command). SAE follows the clock by 1.033 ns
before and 1.029 ns after, and the split at SAE is 1541 mV before and
1579 mV after.

In a read of the first column, 1.23 pJ of the array group goes to recharging
the bitlines in the low phase. The low bitline is at 0.24 V when SAE crosses
half the supply and at 0 V by the falling edge, and the sense amplifier's
input device kicks the high bitline down to 1.50 V when SAE fires. The sense
amplifiers take 1.15 pJ in the same phase to restore their nodes, and the
output latches 0.94 pJ between SAE and the falling edge, about 0.4 pJ of it
in the dout loads of the bench.

Each step below was tried on the tree of commit cf3c74d with the same
command, and the kept ones are in commit 1a9ac9a. The replica wordline lag
is the delay of rwl0 after the addressed row over the four reads at tt.

.. list-table::
   :header-rows: 1

   * - Change
     - Energy (pJ)
     - Replica wordline against the row (ps)
   * - none
     - 6.601
     - 0.9 to 10.9 ahead
   * - replica wordline loads 0.42 um, drivers 1.0/0.5 um
     - 6.384
     - 8.5 to 21.2 ahead
   * - replica wordline loads 0.42 um, drivers 0.84/0.42 um
     - 6.387
     - 3.0 to 12.1 ahead
   * - sense amplifier pfets 0.42/0.3 um, tail 1.0 um; output set and reset
       data pull-ups 0.64 um
     - 6.414
     -
   * - the row above, and the output latch enable pull-ups, enable inverter
       and dout driver narrowed
     - 6.331
     -
   * - both rows above with drivers 0.84/0.42 um, and the cross-coupled nfets
       1.5/0.3 um
     - 6.031
     - 2.6 to 12.1 ahead
   * - the row above with SAE driver 4.5/2.25 um and output keeper at
       0.42/0.3 um
     - 6.079
     -
   * - the row above with SAE driver 4.5/2.25 um, tail 0.64 um and set and
       reset data pull-ups 0.42 um, keeper as before
     - 5.900
     - 2.9 to 12.1 ahead
   * - the row above with one dummy predecode line for the eight replica
       drivers (commit 1a9ac9a)
     - 5.833
     - 4.9 behind to 1.9 ahead

Offset sigma over 50 samples (``signoff sim signoff/alsrep.toml offset
--samples 50``) with the sense amplifier of commit 1a9ac9a: 9.85 mV at tt and
8.53 mV at ss_cold. With the pfets and tail changed but the nfets at 2/0.3 um
it was 9.36 mV at tt, and with the nfets at 1.5/0.3 um as well 10.40 mV at tt
(before the tail went to 0.64 um).

Replica bitline load
--------------------

``make bitline_load`` runs ``benches/load.sp`` at tt: the array with the
sense amplifier, write driver, dummy driver and replica buffer that the core
hangs on bl0 and rbl, precharge off and every wordline low. Equal 20 uA sinks
discharge bl0 and rbl, and the capacitance is the current times the time from
1.5 V to 0.9 V over 0.6 V.

.. list-table::
   :header-rows: 1

   * - Circuit
     - c_bl (fF)
     - c_rbl (fF)
     - SAE after the clock, energy bench (ns)
   * - commit 1a9ac9a, rbl with a sense amplifier input
     - 19.17
     - 21.81
     - 1.0287
   * - the same without the sense amplifier input on rbl
     - 19.17
     - 19.47
     - 1.0233

The second row is the tree of commit 1a9ac9a with the three ``xload_``
devices removed from ``spice/alsrep_replica_buffer.spice``, run with the same
commands (``signoff sim benches/energy.toml load --corner tt`` and ``energy
--corner tt --at pattern=0``). rbl carries what a bitline carries (16 cells,
the precharge, the 10 fF wire and a sense amplifier input), and beyond that
the dummy driver's 4 um drain in place of a write driver's 1.5 um one and the
replica buffer's first stage, so it is 2.6 fF (14%) heavier than a bitline
at tt. The sense amplifier input delays SAE by 5.4 ps at tt. Neither figure
has been compared on an extraction.

Since the array is drawn, the same target simulates its extraction (built
by ``make layout`` from the script of the commit named), with the other
blocks on the schematic:

.. list-table::
   :header-rows: 1

   * - Circuit
     - c_bl (fF)
     - c_rbl (fF)
     - rbl against bl
   * - commit e3b7753, dummy pull-down 4 um
     - 17.876
     - 19.973
     - +11.7%
   * - the same with the pull-down as two 2 um fingers sharing a drain
     - 17.876
     - 19.294
     - +7.9%
   * - commit bb2bb47, dummy pull-down 1.5 um as a write driver's
     - 17.876
     - 18.314
     - +2.4%

The second row was a copy of ``spice/alsrep_dummy_driver.spice`` in the
working tree, not committed. ``make replica_flip`` on commit bb2bb47 runs
``benches/replica_flip.sp``: the extracted array with its eight switched
replica cells at 1, the eight replica wordlines and wen raised together as
in a search write at code 7, and the dummy driver. Time from wen at half
the supply to q crossing qb in replica cells 0 and 7:

.. list-table::
   :header-rows: 1

   * - Corner
     - cell 0 (ps)
     - cell 7 (ps)
   * - tt
     - 218.3
     - 218.2
   * - ss_cold
     - 284.7
     - 284.5
   * - ff_hot
     - 181.1
     - 180.9
   * - sf_hot
     - 228.6
     - 228.4
   * - fs_cold
     - 280.2
     - 280.0

A trial deck, not committed, gave the pull-down as a plain device of 4, 2,
1.5 and 1 um with the same inverters: every width flipped all eight cells at
tt, ss_cold and fs_cold, the slowest (1 um at fs_cold) within 300 ps of wen.

Checks of commit 1a9ac9a
------------------------

Each command below was run on commit 1a9ac9a in its own ``--out`` folder,
one bench at a time on the schematic.

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``signoff sim signoff/alsrep.toml macro --corner tt``
     - errors 0 at both patterns, at 100 and 200 MHz. Access 1.464 and
       1.475 ns, split 1557 and 1555 mV, read energy 5.793 and 5.836 pJ,
       dt_wl 7.64 and 7.49 ps, code 6 (patterns 0 and 1, 100 MHz).
       function_tt, function, access, split, read_energy and speed_200 met.
   * - ``signoff sim signoff/alsrep.toml macro --corner ss_cold``
     - errors 0, access 2.369 and 2.377 ns, split 1535 and 1534 mV, dt_wl
       25.76 and 26.11 ps, code 6 (100 MHz). The 200 MHz run of pattern 0
       also read with no error (access 2.367 ns). The 200 MHz run of
       pattern 1 was stopped to free the machine.
   * - ``signoff sim signoff/alsrep.toml macro --corner ff_hot --at
       pattern=0,1 --at period_ns=10``
     - errors 0, access 1.094 and 1.099 ns, split 1575 mV, dt_wl 6.55 ps,
       code 6. The read energy is 7.33 and 7.38 pJ at 1.98 V, which no row
       judges at this corner.
   * - ``signoff sim signoff/alsrep.toml macro --corner fs_cold --at
       pattern=0,1 --at period_ns=10``
     - errors 0, access 1.809 and 1.812 ns, split 1324 and 1323 mV, dt_wl
       6.83 and 6.96 ps, code 6
   * - ``signoff sim signoff/alsrep.toml macro --corner sf_hot --at
       pattern=0 --at period_ns=10``
     - errors 0, access 1.786 ns, split 1492 mV, dt_wl 11.55 ps (rwl0
       behind the row), code 6
   * - ``signoff sim signoff/alsrep.toml flag --corner tt``
     - 5 misses, 0 unflagged misses, 0 false flags
   * - ``signoff sim signoff/alsrep.toml flag --corner ss_cold``
     - 6 misses, 0 unflagged misses, 0 false flags
   * - ``signoff sim signoff/alsrep.toml wlen --corner tt``
     - flips 0, written 16, risen wordlines 0
   * - ``signoff sim signoff/alsrep.toml offset --corner tt --samples 50``
       and ``--corner ss_cold``
     - sigma 9.85 mV at tt and 8.53 mV at ss_cold
   * - ``signoff sim signoff/alsrep.toml leak --corner ff_hot``
     - 30.71 nA per bit (34.38 before), by group in the design notes
   * - ``make energy_breakdown``
     - 5.833 pJ (table above)
   * - ``signoff sim signoff/alsrep.toml column --corner ss_cold --samples 2``
     - split 1645 and 1647 mV over two mismatch samples, code 6

The two offset runs and the energy trials were made on copies of the tree
with the same circuit files, and later commits change only comments and
documents. The flag bench was run at tt and ss_cold, the wlen bench at tt
alone, and the macro bench at every corner, with one pattern at sf_hot. The
snm bench was not run, because the bitcell did not change. The column bench
ran two mismatch samples, not the 50 of split_mismatch. With
``--corner`` every row is judged at the corner given, so the read_energy and
speed_200 lines printed for ff_hot stand for no row.

The estimate is under the 180 CPU minutes allowed, but by less than the
extracted array and the five whole-array column runs may add, so
``cpu_budget`` stays on the pending list. The whole-array column runs of the drawn
array's configuration are not estimated here.

Not done, with what each would bring:

- The flag bench (35.5 CPU minutes) has the bridges and the settings that the
  macro bench had before this commit. The same 1 ns step and reltol would
  save about 14%, 5 CPU minutes, but its miss counts come from cut reads 20 ps
  either side of SAE, so a comparison needs all five corners, before and
  after (ten runs of about 8 minutes).
- The flag bench runs three idle cycles after its plan (from 231 to 255 ns
  at ss_cold, 7% of its points). Ending the run after the plan saves about
  1.5 CPU minutes, but leaves no margin for a search that takes one more
  trial, so it would need a check in ``alsrep.flag`` that the whole plan ran.
- One of the two reset cycles of the macro and flag benches, about 2% each.
- reltol 1.5e-3 in the macro bench, a further 7%, if dt_wl can be shown to
  stay within 2 ps at ss_cold.

Bitline capacitance on the extraction
-------------------------------------

``make bitline_cap`` drives bitline 15 and then the replica bitline of the
extracted array with a small-signal current at 100 MHz, with both precharged
and every word line low. At tt on the extraction of commit f0f6a74 it gives
14.25 fF for bitline 15 and 13.70 fF for the replica bitline, 3.86% lower.
This covers the array's part only. The sense amplifier gate, write driver
drain and dummy driver outside the array are compared in the read energy
work.

Corner crossings
----------------

``make crossings`` runs the shortest bench of each block at the corners that
the specified ranges allow beside the five of the lock. The crossings are
added as corners in ``benches/crossings.toml``, which includes
``signoff/alsrep.toml``, so no sign-off runs them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - process
     - vdd (V)
     - temperature (C)
     - res and cap
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_low_hot
     - ff
     - 1.62
     - 85
     - low
   * - tt_low
     - tt
     - 1.62
     - 25
     - typical
   * - tt_high
     - tt
     - 1.98
     - 25
     - typical
   * - ss_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high

The macro bench is the only one that holds the clock generator, the
calibration and the whole read at the access limit, so it runs at every
crossing, at 100 MHz and with both patterns. The flag bench covers the error
gate, wlen the decoder and wordline drivers with ``wl_en``, snm the bitcell,
offset the sense amplifier (50 samples) and leak the standby current. The
column bench was not run, because its read path and replica timing are inside
the macro bench and its only row is the mismatch row at ss_cold.

Every wire estimate in the array and the benches is a plain capacitor, and the
kit's res and cap settings change only its resistor and capacitor models, so
they move no device of this schematic. ss_rc_low and ff_rc_high were therefore
run with the short block benches only, beside ss_cold and ff_hot, and every
figure came out equal to the last digit (read SNM 400.73 and 351.51 mV, offset
sigma 8.280 and 11.454 mV, leakage 0.4634 and 34.38 nA per bit, and the same
wlen counts). The passives against the transistors are tested only once the
extracted array, or wire estimates that follow the cap setting, are in the
benches.

Macro bench, worse of the two patterns:

.. list-table::
   :header-rows: 1

   * - Crossing
     - errors
     - access (ns)
     - split (mV)
     - SAE (ns)
     - dt_wl (ps)
     - energy (pJ)
     - code
   * - limit
     - at most 0
     - at most 4.5
     - at least 100
     -
     -
     - at most 7, at tt alone
     -
   * - ss_hot
     - 0
     - 2.0146
     - 1199.78
     - 1.4220
     - 25.38
     - 5.8468
     - 6
   * - ff_cold
     - 0
     - 0.9936
     - 1715.46
     - 0.6999
     - 10.57
     - 8.5010
     - 6
   * - ff_low_hot
     - 0
     - 1.4201
     - 1299.94
     - 0.9990
     - 18.21
     - 5.8838
     - 6
   * - tt_low
     - 0
     - 1.6907
     - 1358.89
     - 1.1896
     - 19.56
     - 5.7069
     - 6
   * - tt_high
     - 0
     - 1.1818
     - 1595.80
     - 0.8376
     - 13.57
     - 8.7186
     - 6

Flag and block benches:

.. list-table::
   :header-rows: 1

   * - Crossing
     - misses
     - unflagged misses
     - false flags
     - wlen flips, written, risen
     - read SNM (mV)
     - offset sigma (mV)
     - leakage (nA per bit)
   * - limit
     - at least 1
     - at most 0
     - at most 0
     - 0, at least 16, 0
     - at least 140
     - at most 15
     - at most 2 (stretch, ff_hot)
   * - ss_hot
     - 6
     - 0
     - 0
     - 0, 16, 0
     - 382.33
     - 9.714
     - 1.196
   * - ff_cold
     - 4
     - 0
     - 0
     - 0, 16, 0
     - 406.74
     - 9.661
     - 0.683
   * - ff_low_hot
     - 4
     - 0
     - 0
     - 0, 16, 0
     - 317.40
     - 10.403
     - 17.46
   * - tt_low
     - 5
     - 0
     - 0
     - 0, 16, 0
     - 363.72
     - 9.296
     - 0.722
   * - tt_high
     - 4
     - 0
     - 0
     - 0, 16, 0
     - 412.89
     - 10.385
     - 1.030
   * - ss_rc_low
     - not run
     - not run
     - not run
     - 0, 16, 0
     - 400.73
     - 8.280
     - 0.463
   * - ff_rc_high
     - not run
     - not run
     - not run
     - 0, 16, 0
     - 351.51
     - 11.454
     - 34.38

Every row met its limit at every crossing, calibration settled at code 6
everywhere, and nothing was changed in the circuits. Two figures lie over
limits that apply elsewhere. The read energy is 8.50 pJ at ff_cold and
8.72 pJ at tt_high, against a limit specified at tt and 1.8 V alone, and it
grows roughly with the square of the supply from the 7.13 pJ at tt. The stretch
leakage row is 17.5 nA per bit at ff_low_hot, half of ff_hot, and the array
takes 0.056 nA of it. The worst access of the crossings (2.015 ns at ss_hot)
stays under the 2.110 ns of ss_cold, and the smallest split (1199.8 mV at
ss_hot) is the lowest seen at any corner so far, twelve times the limit.
The 200 MHz stretch row was not run, since ``period_ns=10`` holds every macro
run at 100 MHz.

CPU time of each run as ngspice reports it in the run's log (s). Each
ngspice runs on one thread, and about eight simulations shared the machine.

.. list-table::
   :header-rows: 1

   * - Crossing
     - macro (2 runs)
     - flag
     - wlen
     - offset (50)
     - snm
     - leak
   * - ss_hot
     - 1238
     - 464
     - 103
     - 189
     - 0.3
     - 35
   * - ff_cold
     - 1384
     - 548
     - 115
     - 204
     - 0.6
     - 34
   * - ff_low_hot
     - 1214
     - 391
     - 99
     - 192
     - 0.5
     - 43
   * - tt_low
     - 1237
     - 402
     - 94
     - 218
     - 0.6
     - 43
   * - tt_high
     - 1345
     - 419
     - 111
     - 173
     - 0.4
     - 39
   * - ss_rc_low
     - not run
     - not run
     - 109
     - 195
     - 0.5
     - 39
   * - ff_rc_high
     - not run
     - not run
     - 98
     - 189
     - 0.5
     - 43

The crossings took 184 CPU minutes in all: 107 for the macro bench, 37 for
the flag bench, 23 for offset, 12 for wlen and 5 for leak.
The runs are of commit 7275b2c on the schematic, with these commands::

   signoff sim benches/crossings.toml macro --corner ss_hot,ff_cold,ff_low_hot,tt_low,tt_high --at period_ns=10 -j 2 --out build/crossings/macro
   signoff sim benches/crossings.toml flag --corner ss_hot,ff_cold,ff_low_hot,tt_low,tt_high -j 2 --out build/crossings/flag
   signoff sim benches/crossings.toml wlen snm offset leak --corner ss_hot,ff_cold,ff_low_hot,tt_low,tt_high,ss_rc_low,ff_rc_high -j 2 --out build/crossings/blocks
   signoff sim benches/crossings.toml wlen snm offset leak --corner ss_cold,ff_hot -j 2 --out build/crossings/locked
   signoff sim benches/crossings.toml leak --corner ff_low_hot,tt_low,tt_high,ss_rc_low -j 2 --out build/crossings/leak_rerun

The kernel killed four leak runs of the third command for lack of memory
while other simulations filled the machine (ngspice exit code -9), and the
last command ran those four again. The first four commands make up
``make crossings``. The ss_cold and ff_hot runs of the fourth took 90 and
102 s (wlen), 32 and 41 s (leak) and gave the figures quoted above.

Solver settings on the extracted macro
--------------------------------------

The second attempt at the CPU budget, after the 1 ns step and reltol above.
Each row is a copy of a macro run folder of the clean-clone CI run of commit
2efef9f (pattern 0, 100 MHz, the extracted array), with its ``.options``
line extended by the setting named and run by hand with ngspice and
``python3 -m alsrep.macro``. The references are that CI run's own tt folder
and a rerun of its ss_cold folder unchanged. Four to eight other
simulations shared the machine, so the CPU times scatter, and the
iteration counts are the measure.

.. list-table::
   :header-rows: 1

   * - Setting, corner
     - iterations
     - accepted / rejected points
     - CPU (s)
     - access (ns)
     - split (mV)
     - SAE (ns)
     - dt_wl (ps)
     - energy (pJ)
   * - reference, tt
     - 44,361
     - 7,746 / 2,771
     - 788
     - 1.4437
     - 986.12
     - 0.9637
     - 77.85
     - 5.7438
   * - reference, ss_cold
     - 47,397
     - 8,060 / 3,020
     - 802
     - 2.3208
     - 969.92
     - 1.4787
     - 108.17
     - 4.7317
   * - abstol 1e-10, ss_cold
     - 47,329
     - 8,052 / 3,019
     - 787
     - 2.3218
     - 972.69
     - 1.4787
     - 108.04
     - 4.7318
   * - vntol 1e-4, ss_cold
     - 45,333
     - 8,058 / 3,062
     - 770
     - 2.3217
     - 976.18
     - 1.4789
     - 108.08
     - 4.7262
   * - vntol 1e-4 and abstol 1e-10, tt
     - 42,139
     - 7,744 / 2,751
     - 687
     - 1.4440
     - 987.15
     - 0.9638
     - 78.04
     - 5.7414
   * - itl4 4, and itl4 30, ss_cold
     - 47,397
     - 8,060 / 3,020
     - 977, 986
     - 2.3208
     - 969.92
     - 1.4787
     - 108.17
     - 4.7317
   * - method gear, ss_cold
     - 65,746
     - 11,942 / 4,688
     - 1,097
     - 2.3147
     - 988.05
     - 1.4793
     - 106.29
     - 4.7109
   * - method gear, tt
     - 59,520
     - 11,048 / 4,182
     - 1,011
     - 1.4373
     - 1000.61
     - 0.9627
     - 78.10
     - 5.7214
   * - xtrtol 2, ss_cold
     - 37,879
     - 5,981 / 2,071
     - 630
     - 2.3310
     - 1026.01
     - 1.4796
     - 99.32
     - 4.7268
   * - xtrtol 2, tt
     - 36,164
     - 5,884 / 2,068
     - 615
     - 1.4570
     - 1004.81
     - 0.9659
     - 78.34
     - 5.7470
   * - xtrtol 3, ss_cold
     - 33,079
     - 4,980 / 1,716
     - 641
     - 2.3530
     - 941.43
     - 1.4874
     - 111.73
     - 4.7340
   * - xtrtol 3, tt
     - 31,261
     - 4,964 / 1,530
     - 626
     - 1.4525
     - 981.69
     - 0.9650
     - 82.72
     - 5.7475

None is kept. The Newton tolerances save at most 5% of the iterations, and
vntol already moves the split by 0.6% at ss_cold. The transient iteration
limit itl4 at 4 or 30 gave the reference's counts and figures to the last
digit; if ngspice applies it as its manual says, no solve there needed more
than four Newton iterations, and the rejected points come from the
truncation test or the bridges' events, not from failed solves (this was
not traced further). Gear takes 39% more iterations. A
truncation tolerance of 2 or 3 under the bridges saves 20 to 30%, but moves
the access time by 13 and 32 ps and the split by up to 5.8%, against the 1%
(or 2 ps) that a setting must hold.

The flag bench was tried at the macro bench's 1 ns step and reltol 1.25e-3
on copies of the same CI run's tt and ss_cold folders: 507 and 509 s in
place of 554 and 548 s, with 4 misses in place of 5 at tt and 6 as before at
ss_cold. Its clock is cut at times that Icarus takes from the sensed SAE of
earlier reads, so the cut edges moved by up to 30 ps and one cut read at tt
no longer missed. It is not kept.

Where the time goes, from the ngspice statistics of the ss_cold reference:
3,777 transistors, each a BSIM4 instance whose kit model has rbodymod 1, make
20,353 equations; loading them takes 545 s (11.5 ms an iteration), factoring
164 s and the rest about 120 s. A run needs about 47,000 iterations over
11,000 points, and the points are those that trtol 1 under the bridges
needs at every clock, wordline, SAE and output edge (about 270 in a read
cycle). The twelve macro runs then cost about 155 CPU minutes under CI's
load of eight simulations, which alone is most of the 180 allowed.

Raw files read through spicelib
-------------------------------

``alsrep/raw.py`` hands the data of every raw file to the ``RawRead`` class
of spicelib 1.6.4 (dialect ngspice), so the benches' figures depend on how
that version reads ngspice's binary output. It was compared with a direct
read of the binary data (the header parsed by ``alsrep/raw.py`` and the data
taken as little-endian doubles, as the reader before it did) on every raw
file of the CI run of commit 2efef9f, by ``make raw_compare
RAW_RUN=/tmp/ci/build/signoff`` at commit 2e265f5, where /tmp/ci held a
clone of 2efef9f with the build of its ``.ci/run``. The 22 files are the 12
macro and 5 flag runs, each with 110 vectors including the co-simulation bus
voltages after the bridges, and the 5 wlen runs with 290 vectors. Every
vector had the same name, length, type and value, bit for bit, in all 22
files. The configuration ``alsrep_array`` wrote no raw file in that run,
because its column bench saves none, so none of it was compared.

The post scripts ``alsrep.macro``, ``alsrep.flag`` and ``alsrep.wlen`` were
then run in each of the 22 run folders with ``SIGNOFF_DIR`` set to it, once
with the reader of commit f8dfe0c and once with that of 2e265f5. Both printed
the same 126 figures. The 22 post runs took 18.9 s of CPU in place of 15.9 s,
because ``RawRead`` takes about 0.7 s for a 7 MB macro file against 0.03 s.
Installing spicelib also installs matplotlib, scipy, psutil and clipin.

``RawRead`` does not check a file as closely as the reader before it, so
``alsrep/raw.py`` still parses the header and checks the data size before
``RawRead`` is called. Of the malformed files of ``tests/test_raw.py``,
spicelib 1.6.4 alone accepted these:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - File
     - RawRead
   * - binary file cut inside its header
     - returned no vectors
   * - 24 bytes after the binary data
     - read the 7 points and ignored the bytes
   * - No. Variables 4 with three listed
     - read the three
   * - a Dimensions line, or a header line that is no key
     - kept it as a property and read the data
   * - a variable numbered 2 in place of 1
     - read it in its place
   * - two variables of the same name, ascii
     - returned one of them

On the others it raised its own SpiceReadException, or a ValueError,
KeyError or IndexError, which the reader turns into ``RawFileError``.

``get_axis()`` raised "This RAW file does not have an axis" on the bench
files, so the reader takes time from ``get_trace("time")`` like any other
vector. The version is pinned in ``.ci/run``, and this comparison must be
repeated before another version is taken.

Flow of the calibration logic
-----------------------------

``signoff sim signoff/alsrep.toml flow --corner tt --out build/flowcheck`` on
commit c45c2c9 ran ``flow/run.sh`` once, through the stock flow to detailed
routing and the timing of the extracted routed design at both corners. Yosys
mapped the controller to 160 cells, 25 of them flip-flops, and the routed
core holds 2,311 um2 of cells at 49% utilisation.

.. list-table::
   :header-rows: 1

   * - Corner
     - worst setup slack (ns)
     - worst hold slack (ns)
   * - slow, ss_n40C_1v60
     - 1.429 (core_dout[2] to code[2])
     - 0.326 (removal, rst_n to search_addr[2])
   * - fast, ff_n40C_1v95
     - 4.026 (core_dout[1] to code[2])
     - 0.266 (fail to its output)

The detailed router ended with 0 violations (an empty
``5_route_drc.rpt``), and ``check_setup`` reported no unconstrained
endpoint. The worst setup path starts 0.2 ns after the falling edge, at the
read data, so it has half a cycle. With the derate set to 1.0 in an OpenSTA
session on the routed database of the run before that commit, which had the
same constraints and gave the same slacks, the slow setup slack was 1.639 ns
and the fast hold slack 0.295 ns, so the derate is applied. This session is
not kept in the repository.

To meet the removal time of the reset flip-flops at the slow corner (1.0 ns
in the library), the flow put a sky130_fd_sc_hd__dlygate4sd3_1 on rst_n.
Every port buffer but one is a sky130_fd_sc_hd__clkdlybuf4s15_1 (66 of 67).

The run took 105.2 s of user and 10.3 s of system CPU time, 114 s of wall
time, on one core (``/usr/bin/time`` around ``signoff sim``). Global routing
took 34 s and detailed routing 42 s, 30 s of each in pin access, and every
other step less than 4 s. The same run on commit ae78199, whose report did
not yet compare the router's count, gave the same figures in 132.5 s of CPU
time. Before that commit, with the same constraints, the flow took 127 s of
CPU on two cores and 111 s on one (``/usr/bin/time`` around the ORFS make and
around ``flow/run.sh``), so the script uses one.

Checks of the dummy driver at 1.5 um
------------------------------------

Run on the tree of commit bb2bb47 (the macro and flag benches) and on a
working tree whose circuits equal it (the column bench), each in its own
``--out`` folder while other simulations shared the machine:

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``signoff sim signoff/alsrep.toml macro --corner tt,ss_cold --at
       pattern=0 --at period_ns=10 -j 2``
     - errors 0 at both. Access 1.4392 and 2.3188 ns, split 966.22 and
       948.65 mV, read energy 5.7271 pJ at tt, dt_wl 78.07 and 108.31 ps,
       code 6 (1.4437 and 2.3208 ns, 986.12 and 969.92 mV, 5.7438 pJ with
       the 4 um pull-down, CI run of commit 2efef9f)
   * - ``signoff sim signoff/alsrep.toml flag --corner tt,ss_cold -j 2``
     - 4 and 5 misses, 0 unflagged misses, 0 false flags (5 and 6 misses in
       the CI run of commit 2efef9f)
   * - ``signoff sim signoff/alsrep.toml column --corner ss_cold``
     - 50 samples, split 741.25 to 1311.4 mV, least at sample 45, code 6


Model against the transistors
-----------------------------

``make model_corners`` runs the ``model`` bench at the five corners. At each
corner the block decks set the model's parameters, the model's search sets
the code, and one read of row 15 at that code runs on the model and on the
whole core with the extracted array. The row model_agreement holds the
access error to 15%.

.. list-table::
   :header-rows: 1

   * - Corner
     - code
     - model access (ns)
     - core access (ns)
     - error (%)
     - model SAE (ns)
     - core SAE (ns)
     - model split (mV)
     - core split (mV)
     - CPU (s)
   * - tt
     - 6
     - 1.4050
     - 1.4353
     - 2.11
     - 0.9230
     - 0.9581
     - 1256.9
     - 1026.9
     - 95.1
   * - ss_cold
     - 6
     - 2.2404
     - 2.3074
     - 2.90
     - 1.4044
     - 1.4721
     - 1189.2
     - 991.0
     - 93.0
   * - ff_hot
     - 6
     - 1.0606
     - 1.0755
     - 1.38
     - 0.7099
     - 0.7291
     - 1303.0
     - 1021.9
     - 95.8
   * - sf_hot
     - 6
     - 1.7197
     - 1.7550
     - 2.01
     - 1.1245
     - 1.1628
     - 1267.1
     - 1089.1
     - 90.3
   * - fs_cold
     - 6
     - 1.7114
     - 1.7639
     - 2.98
     - 1.1148
     - 1.1702
     - 988.3
     - 770.3
     - 96.2

The parameters that the block decks gave are below (times in ns, voltages
in V, capacitances in fF, currents in uA). The sense decks ran at splits of
0.1 V, vdd/2 and vdd.

.. list-table::
   :header-rows: 1

   * - Corner
     - i_cell
     - v_sat
     - c_bl
     - c_rbl
     - v_trip
     - t_wl
     - dt_wl
     - t_buffer 1, 8
     - t_out low, mid, high
     - t_guard
   * - tt
     - 144.82
     - 0.941
     - 17.84
     - 18.26
     - 0.828
     - 0.7535
     - 0.0705
     - 0.2641, 0.2216
     - 0.5152, 0.4834, 0.4806
     - 0.5352
   * - ss_cold
     - 96.97
     - 0.881
     - 18.71
     - 19.03
     - 0.750
     - 1.1403
     - 0.0983
     - 0.4171, 0.3363
     - 0.8615, 0.8369, 0.8352
     - 0.7974
   * - ff_hot
     - 200.52
     - 1.151
     - 16.88
     - 17.39
     - 0.884
     - 0.5887
     - 0.0602
     - 0.1889, 0.1674
     - 0.3812, 0.3511, 0.3499
     - 0.4137
   * - sf_hot
     - 123.71
     - 0.842
     - 16.96
     - 17.34
     - 0.655
     - 0.9174
     - 0.0880
     - 0.3124, 0.2750
     - 0.6353, 0.5980, 0.5937
     - 0.7396
   * - fs_cold
     - 101.23
     - 0.921
     - 19.06
     - 19.46
     - 0.871
     - 0.9179
     - 0.0812
     - 0.3400, 0.2559
     - 0.6361, 0.5966, 0.5965
     - 0.6161

The run is of commit a11a48b, with this command::

   signoff sim signoff/alsrep.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2 --out build/model_corners

It was repeated on commit 159f370 and gave every figure above to the last
digit, in 80.7 to 90.5 s of user time and 9.9 to 13.6 s of system time a
corner.

The CPU column sums the user and system time of the bench's child
processes (``cpu.log`` in each run folder): about 20 s for the load deck,
21 to 23 s for the wordline deck, 34 to 38 s for the core read and about
10 s for the rest. The five corners took 7 min 24 s of user time in all.
Every corner calibrated to code 6 on the model, as the macro bench does on
the transistors.

The model places SAE 19 to 68 ps early at every corner and so gives a
shorter access. Its split is 180 to 280 mV above the core's. The resistor
below v_sat is not the cause: integrating the tt cell current curve of the
cell deck (``cell_current.txt``) over the same 0.1695 ns gives 1265 mV
against the model's 1257 mV. The model starts the full cell current at the
wordline's half-supply crossing, while the cell draws less during the rest
of the rise, and it takes c_bl between 0.9 and 0.5 vdd only. Neither was
traced further. The split is not compared by any row.

Model calibration at every corner
---------------------------------

``make model_calibration`` runs the block decks and the model's search at
each corner, without the core read, at the 10 ns clock and again at 5, 4 and
3 ns. The clock is symmetric, so the high phase in which SAE must fire is
half the period. A search that ends in fail leaves the core at code 0, and
the model's testbench then counts the flagged reads that follow as errors.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 ns
     - 5 ns
     - 4 ns
     - 3 ns
     - model access at 10 ns (ns)
   * - tt
     - code 6
     - code 6
     - code 6
     - code 6
     - 1.4050
   * - ss_cold
     - code 6
     - code 6
     - fail
     - fail
     - 2.2404
   * - ff_hot
     - code 6
     - code 6
     - code 6
     - code 6
     - 1.0606
   * - sf_hot
     - code 6
     - code 6
     - code 6
     - fail
     - 1.7197
   * - fs_cold
     - code 6
     - code 6
     - code 6
     - fail
     - 1.7114

Every code gives nearly the same SAE time, so the search either passes at
code 7 and keeps code 6 through its guard step, or fails at every code. It
fails once SAE plus the error gate's guard passes the falling edge, for
example at ss_cold with a 4 ns clock (1.404 ns of SAE and 0.797 ns of guard
against a 2 ns high phase). The block parameters, and so the 10 ns figures,
are the same as those of the model bench above. The run is of commit
49f95f9 and took 4 min 17 s of user time for the five corners::

   signoff sim benches/model.toml model_calibration --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2 --out build/model_calibration

The model was not compared with the transistors at the shorter clocks.

Model code sweep
----------------

``make model_sweep`` compiles ``model/alsrep_model_sweep_tb.sv`` with
``model/alsrep_model.sv`` alone, without the controller, and runs it in
``vvp`` once for each corner with that corner's file in ``model/corners``.
The testbench writes 0x5555 to row 0 and 0xAAAA to row 15 at code 7, then
reads row 0 and row 15 at each code from 0 to 7 with the code tied, at a
10 ns clock. A read passes when it returns its word, leaves flag low and moves
dout within 2 ps of the model's access time. The table goes to
``build/model_sweep.log``, with SAE after the rising edge beside it. Each cell
below gives the access from the rising edge (ns) and the bitline split at SAE
(mV). The two reads of a code give the same figures, because the model's
timing does not depend on the row or the data.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - 0
     - 1.5507, 1646.9
     - 2.4654, 1505.8
     - 1.1626, 1745.1
     - 1.8711, 1525.9
     - 1.9172, 1427.4
   * - 1
     - 1.4655, 1479.6
     - 2.3341, 1372.2
     - 1.1030, 1544.4
     - 1.7826, 1416.5
     - 1.7971, 1234.9
   * - 2
     - 1.4372, 1390.1
     - 2.2903, 1299.3
     - 1.0832, 1444.9
     - 1.7531, 1356.9
     - 1.7571, 1134.8
   * - 3
     - 1.4231, 1336.4
     - 2.2685, 1255.1
     - 1.0733, 1386.9
     - 1.7385, 1320.9
     - 1.7371, 1075.4
   * - 4
     - 1.4147, 1300.9
     - 2.2554, 1225.7
     - 1.0673, 1349.1
     - 1.7297, 1296.9
     - 1.7251, 1036.4
   * - 5
     - 1.4091, 1275.7
     - 2.2467, 1204.8
     - 1.0634, 1322.6
     - 1.7238, 1279.8
     - 1.7171, 1008.8
   * - 6
     - 1.4050, 1256.9
     - 2.2404, 1189.2
     - 1.0606, 1303.0
     - 1.7197, 1267.1
     - 1.7114, 988.3
   * - 7
     - 1.4020, 1242.4
     - 2.2358, 1177.1
     - 1.0584, 1287.9
     - 1.7165, 1257.3
     - 1.7071, 972.4

Every read at every code and corner returned its word with flag low, and no
corner counted an error. At code 6 each figure equals the model's read of the
model bench above at the same corner. The run is ``make model_sweep`` on
commit 1f7b64a, and it took 0.1 s of wall time for the five corners. Only the
model ran, and no ngspice deck was run for this record.

Against the transistor sweep of ``make code_sweep`` above (schematic of
commit 7e5f163, not rerun), the model's access falls from code 0 to code 7
in the same way but by 230 ps against 304 ps at ss_cold and by 104 ps against
135 ps at ff_hot, and its split lies 155 to 292 mV below the schematic's at
every code of both corners.

The five files in ``model/corners`` are the ``model.params`` files that the
block decks wrote at each corner (``spec/model/<corner>/model.params`` of the
sign-off run folder) in the clean-clone CI run of commit 4f2b082, copied
unchanged. The model's reader takes every line as a name and a value, so the
files cannot carry a comment naming that run. They hold the values of the
parameter table of the model bench above.

Logic bench around the model
----------------------------

``make logic`` runs the ``logic`` bench of ``signoff/alsrep.toml``, which
compiles ``benches/logic_tb.sv``, ``model/alsrep_model.sv`` and
``rtl/alsrep_cal.sv`` once with ``iverilog -g2012 -Wall`` and runs each case
in ``vvp`` at a 10 ns clock. The model takes the parameter file of the
case's die. The run recorded here is::

   signoff sim signoff/alsrep.toml logic --corner tt --out build/logiccheck

on commit 2560b70. It took 1.25 s of user time (``/usr/bin/time`` around the
command) and ended with ``failures = 0`` and the row met. It has not run in
CI.

The dies differ from the typical parameters in one value each. The SAE
times below are worked from the model's equations (``doc/model.rst``).

.. list-table::
   :header-rows: 1

   * - Die
     - Parameter file
     - Change
     - SAE after the rising edge
   * - typical
     - ``model/typical.params``
     - none
     - 0.92 to 1.06 ns at every code
   * - one cell
     - ``benches/logic_one_cell.params``
     - t_buffer_8_ns 8.0 (0.22 typical)
     - 1.06 ns at code 0, 5.42 ns at code 1 and 8.70 ns at code 7
   * - slow wordline
     - ``benches/logic_slow_wordline.params``
     - t_wl_ns 6.0 (0.75 typical)
     - 6.17 to 6.31 ns

On the one-cell die SAE comes after the falling edge at every code above 0,
so those reads are flagged and leave dout unchanged. On the slow-wordline die
this holds at every code.

.. list-table::
   :header-rows: 1

   * - Case
     - Die
     - Stimulus
     - Code
     - Fail
     - Ready, edges after release
     - Trials
     - Failures
   * - first_pass
     - typical
     - none
     - 6
     - 0
     - 6
     - 1
     - 0
   * - code_zero
     - one cell
     - none
     - 0
     - 0
     - 20
     - 8
     - 0
   * - no_pass
     - slow wordline
     - none
     - 0
     - 1
     - 20
     - 8
     - 0
   * - flag_only
     - typical
     - flag raised over the result of the row 0 read at code 7, data right
     - 5
     - 0
     - 8
     - 2
     - 0
   * - data_only
     - typical
     - dout bit 0 inverted over the result of the row 15 read at code 7,
       flag low
     - 5
     - 0
     - 8
     - 2
     - 0
   * - reset_midway
     - typical
     - rst_n low 7 ns after the fifth edge after release, for two edges,
       with code 6 and the trial at code 7 not yet decided
     - 6
     - 0
     - 6 after the second release
     - 1
     - 0

The bench counts a failure for each of these:

* ready or fail high, code other than 7 or core_wl_en high at any clock edge
  in reset, or 0.1 ns after rst_n falls.
* An unknown ready, fail, code or core_wl_en after release, or fail without
  ready.
* A search access at the core other than, in order, a write of 0x5555 to
  row 0 and of 0xAAAA to row 15, both at code 7, then reads of row 0 and
  row 15 at each code from 7 down, or any access after the trial at code 0.
  The controller launches the first read of the next trial before the result
  is known, so the core receives one read at the next code in the edge that
  raises ready. That read is part of the order.
* A search write at a code other than 7.
* ready at any edge other than the one at which the deciding result is
  taken. The bench takes the data and flag at the edge after each read, and
  the deciding trial is the first whose two reads both pass, or the trial at
  code 0. That trial must also be the one that the case expects.
* A code other than one below the passing trial's (0 when that is code 0),
  or fail and code 0 when none passed, at ready and at the end of the run.
* code or fail moving after ready, up to 40 edges after release.
* ready later than 20 edges after release, as in the macro bench.
* A user write, of 0xFFFF to row 7 with wl_en high until ready, that reaches
  the model's memory.
* The model's own flag or data wrong in the read that is given an error, so
  that the error put on the pins is the only one.

The planted fault was checked on a copy of the same commit (``git
archive``), patched with ``patch -p1 -i faults/guard_missing.patch``::

   signoff sim signoff/alsrep.toml logic --corner tt --out build/guardcheck

It printed ``failures = 8`` and the row missed, with exit status 1. The cases
first_pass and reset_midway ended at code 7, and flag_only and data_only at
code 6, each with one failure at ready and one at the end. code_zero and
no_pass end at code 0, where there is no guard step, and did not change.
``signoff run --only faults`` was not used, because it would also run the
ngspice faults.

Six other changes to ``rtl/alsrep_cal.sv`` were run through the six cases
from a copy of commit 2560b70, to see that each is caught. They are not kept
in the repository.

.. list-table::
   :header-rows: 1

   * - Change
     - Failures
     - Cases that caught it
   * - code register reset to 0
     - 69
     - all six
   * - flag left out of the trial
     - 3
     - flag_only
   * - data left out of the trial
     - 3
     - data_only
   * - fail never raised
     - 2
     - no_pass
   * - guard step also taken at code 0
     - 2
     - code_zero
   * - first read's result left out of the trial
     - 3
     - flag_only

A first one-cell die failed the upper codes through late data instead, with
a heavier bitline and slower sense amplifiers (c_bl_ff 80, dt_wl_ns 0.2 and
t_out_low_ns 15), which put the model's access between 12.0 and 18.7 ns at
every code above 0. Its search ended at code 5 because the model returned
the wrong row. A read of row 0 latched at 55 ns set dout to 0xAAAA at
73.7 ns, the word of the row 15 read latched at 65 ns. Each model access
waits in a thread forked with ``join_none`` inside an automatic task, and
Icarus 13 gives that thread the variables of the task's latest call. A
small test of a task that forks a delayed thread shows the same.
The model is right while every access ends within its own clock cycle, as
in all the model runs above, but an access longer than the clock period
reads the row of a later access. The model was not changed, and the
one-cell die makes the upper codes miss SAE instead.

Planted fault pulldown_narrow
-----------------------------

``faults/pulldown_narrow.patch`` types both bitcell pull-downs at the access
width (0.42 um), so the cell ratio falls from 2 to 1. On a copy of commit
19e03de with the patch applied:

.. list-table::
   :header-rows: 1

   * - Command
     - Without the patch
     - With the patch
   * - ``signoff sim signoff/alsrep.toml snm`` at the five corners (the
       patched copy of commit 99d82cc)
     - 285.87 mV at sf_hot (CI run of commit 4f2b082)
     - 173.93 mV at sf_hot, 191.22 at ff_hot, 275.39 at tt, 312.13 at
       ss_cold, 355.37 at fs_cold
   * - ``signoff sim signoff/alsrep.toml model --corner tt``
     - i_cell 144.82 uA, v_sat 0.941 V, model split 1256.9 mV, model
       access 1.4050 ns (CI run of commit 4f2b082)
     - i_cell 108.80 uA, v_sat 0.866 V, model split 1070.5 mV, model
       access 1.4135 ns

The read SNM stays above the 140 mV limit at every corner, so read_snm does
not catch the fault, and the CI run of commit 4f2b082 lists it as open
under its pending row. The model's read current falls by 25%, since the
model bench characterises the cell from its schematic. The transistor read
of the model bench (1.4353 ns with and without the patch) and every macro
bench simulate the drawn array, which the patch does not change.

Wire estimates between blocks and the kit cells' layout
-------------------------------------------------------

The wire estimates between blocks (``pd_clk``, ``wl_en_eff``, ``wen``,
``oen``, the eight predecode lines and ``sae``) moved from the clock
generator, predecode and replica buffer into ``alsrep_core``, so that drawing
those leaves will not delete them. The clock generator's 30 fF on ``pch_b``
counted again the 27.3 fF that the array's extraction holds, so the core now
carries only 5 fF for the stretch from the clock generator to the array's pin
(commit 2767b76). The kit cells of the benches (``sky130_fd_sc_hd__buf_2``,
``buf_4`` and ``inv_1``) are then simulated from the kit's layout with C-only
extraction (commit 685d8c5). Each column is the old macro bench with pattern
0, ``signoff sim signoff/alsrep.toml macro --corner C --at pattern=0 --at
period_ns=10`` (without the 200 MHz run), on the commit named.

Blocked accesses on every row
-----------------------------

The wlen bench blocks an access to each of the 16 rows. Its clock, request
and wl_en sources are typed into ``benches/wlen_plan.inc`` by
``benches/make_wlen.py`` from a list of 19 accesses:

Critical column on the drawn tiles
----------------------------------

The column tile and the replica column are written by the array's Magic
script into GDS files of their own, with every port labelled on metal in the
tile's top cell (the storage nodes on local interconnect). The labels are
added after the array's GDS is written, so that file keeps no label below its
top cell. Each tile has a schematic typed by ``spice/make_array.py``, and both
are listed with their layouts in both configurations. The tile bench
(``benches/column.sp``) simulates the two tiles from their own extractions,
and both column benches read row 8 of column 15 in both polarities. The runs
below are on commit 421fd92 unless another is named.

``signoff run signoff/alsrep_array.toml --only drc,lvs``:

Both patterns in one macro run
------------------------------

The macro bench now runs both patterns after one calibration. The array
starts at the inverse of the checkerboard, and after reset and the search
the testbench writes the checkerboard to rows 0 to 15, reads rows 1 to 15
and then row 0, writes the inverse to rows 0 to 15 and reads rows 0 to 15
(the read order is explained in the design notes). The testbench raises
``done`` at the rising edge that closes the last read, and the deck stops the
transient on it with ``stop when v(done) > 1.2`` before ``run``. In ngspice 45
in batch mode this pauses the run at the first accepted point at which the
condition holds, logs ``condition met``, ``doAnalyses: pause requested`` and
``run simulation interrupted``, then carries on with the commands after
``run``, so the raw file ends at that point and ngspice exits with status 0.
The raw files end 0.27 to 0.35 ns after the closing edge. The stop time of
``.tran`` (88 periods) allows ready on the 20th edge after release, and
``alsrep.macro`` fails the run when ``done`` has not risen by its end.

The separate runs are those of the old deck at commit 246b819, one for each
pattern::

   signoff sim signoff/alsrep.toml macro --corner C --at pattern=P --out build/before/C_pP

(the second tt run with ``--at period_ns=10`` as well). The combined runs are
of commit 1d02b8a::

   signoff sim signoff/alsrep.toml macro --corner C --at period_ns=10 --out build/runs/m3_C

Other simulations shared the machine, so the CPU times scatter by 15% or
more, and the iteration count is the steadier measure.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 246b819
     - tt, 2767b76
     - tt, 685d8c5
     - ss_cold, 246b819
     - ss_cold, 2767b76

     - tt, pattern 0
     - tt, pattern 1
     - tt, combined
     - ss_cold, pattern 0
     - ss_cold, pattern 1
     - ss_cold, combined
   * - errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - access (ns)
     - 1.4392
     - 1.4075
     - 1.4144
     - 2.3188
     - 2.2698
   * - split (mV)
     - 966.22
     - 987.43
     - 988.37
     - 948.65
     - 956.99
   * - energy (pJ)
     - 5.7271
     - 5.6494
     - 5.6601
     - 4.7136
     - 4.6518
   * - SAE after the clock (ns)
     - 0.9603
     - 0.9294
     - 0.9328
     - 1.4750
     - 1.4262
   * - dt_wl (ps)
     - 78.07
     - 78.50
     - 76.18
     - 108.31
     - 107.36

     - 0
   * - access (ns)
     - 1.4392
     - 1.4464
     - 1.4481
     - 2.3188
     - 2.3408
     - 2.3408
   * - split (mV)
     - 966.22
     - 979.00
     - 966.81
     - 948.65
     - 959.59
     - 949.09
   * - read energy (pJ)
     - 5.7271
     - 5.7700
     - 5.7709
     - 4.7136
     - 4.7581
     - 4.7580
   * - dt_wl (ps)
     - 78.07
     - 78.07
     - 78.07
     - 108.31
     - 108.31
     - 108.31
   * - SAE after clk (ns)
     - 0.9603
     - 0.9604
     - 0.9603
     - 1.4750
     - 1.4748
     - 1.4749
   * - code
     - 6
     - 6
     - 6
     - 6
     - 6

The move itself changes no capacitance but the one on ``pch_b``, and that one
accounts for the shift: the predecode clock waits for ``pch_b`` to rise
(precharge off), so 25 fF less on it brings the wordlines and SAE 31 ps
earlier at tt and 49 ps at ss_cold, and access 2.2% and 2.1% earlier. The kit
cells' layout moves access by 0.5% and SAE by 3.4 ps at tt. The pattern 1 run
at tt of commit 685d8c5 gives access 1.4229 ns, split 1001.3 mV, energy
5.703 pJ and SAE 0.9326 ns (1.4464 ns, 979.0 mV, 5.770 pJ and 0.9604 ns on
246b819).

   * - Cycles
     - Accesses
     - wl_en
   * - 0 to 2
     - blocked writes of rows 3, 5 and 10
     - rises at the falling edge of the write of row 10
   * - 3
     - read of row 0
     - falls 0.3 ns after the falling edge
   * - 4 to 8
     - blocked writes of rows 12, 6, 0, 15 and 1
     - rises 50 ps after the falling edge of the write of row 1
   * - 9
     - write of row 9
     - falls 0.15 ns after the rising edge, which cuts the write
   * - 10 to 17
     - blocked writes of rows 14, 4, 11, 2, 13, 8, 9 and 7
     - rises 100 ps after the falling edge of the write of row 7
   * - 18
     - write of row 7
     - high

Every write carries the inverse of its row's preset word, so each blocked
write would flip all 16 of its cells, and the last write shows that the
blocked write of the same row and data in cycle 17 could have. A blocked
access has the 2.5 ns high phase of the 200 MHz clock and an enabled one
5 ns. Every low phase is 5 ns, and the requests change 0.3 ns after each
rising edge. The run stops 1 ns after the falling edge of the last write. The
code is tied at 7, at which every access raises rwl0 to rwl7 unless wl_en
blocks it, and ``alsrep.wlen`` now fails a run whose last write does not
raise each of the eight. ``tests/test_wlen_plan.py`` reads the committed
include and deck. It fails unless every row has an access with wl_en low,
the tied code raises all eight replica wordlines, and the cases of the table
keep their timing.

The five corners were run with ``signoff sim -j 1 signoff/alsrep.toml wlen
--corner tt,ss_cold,ff_hot,sf_hot,fs_cold`` on commit 332afeb. The highest
line is the largest share of the supply that any row or replica wordline
reached in a cycle whose wl_en is low, read from the run's raw file with
``alsrep.wlen.peak_share``. It peaks at the falling clock edge.

   * - Cell
     - lvs
     - drc
     - area (um2)
   * - alsrep_array
     - 2119 devices and 60 ports match
     - no violation
     - 3224.3
   * - alsrep_column
     - 111 devices and 53 ports match
     - no violation
     - 174.64
   * - alsrep_replica_column
     - 111 devices and 28 ports match
     - no violation
     - 174.64

The array's GDS differs from that of commit 21e87b8 only in the time stamps
of its library and cell records, and ``signoff extract signoff/alsrep.toml
alsrep_array`` gives the same netlist line for line. The planted fault
``short_pitch``, applied to an archive of commit 2efb0ee and built with
``make layout``, failed ``signoff run signoff/alsrep_array.toml --only drc``
on poly.2 in all three cells (1,026 KLayout and 1,368 Magic markers in
alsrep_array).

The cells that signoff supplied, from ``cells.spice`` in each run folder:

.. list-table::
   :header-rows: 1

   * - Bench and command
     - Array
     - Rest
   * - column (tile), ``signoff sim signoff/alsrep.toml column --corner tt
       --samples 0``
     - alsrep_column and alsrep_replica_column extracted by Magic, the other
       15 columns from the bitcell and precharge schematics
     - periphery schematic, kit cells extracted
   * - column (whole array), ``signoff sim signoff/alsrep_array.toml column
       --corner tt``
     - alsrep_array extracted by Magic, flat
     - periphery schematic, kit cells extracted
   * - macro, ``signoff sim signoff/alsrep.toml macro --corner tt --at
       pattern=0``, stopped once its decks were written
     - alsrep_array extracted by Magic, flat, equal line for line to that of
       the macro run of commit 685d8c5
     - periphery schematic, kit cells extracted

No tile extraction enters a bench that holds the whole array. signoff still
marks split_mismatch as schematic in ``spec/values.csv``, because the
periphery of the bench is not drawn.

Couplings of the critical column
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff extract signoff/alsrep.toml alsrep_array alsrep_column
alsrep_replica_column``. bl15 and blb15 couple to two nets outside their
tile by more than 0.05 fF, each by 0.2527 fF, and to none other by more than
0.038 fF. Their couplings to the row wordlines (0.089 to 0.099 fF each) and
to pch_b lie inside the tile and are in its extraction.

.. list-table::
   :header-rows: 1

   * - Net
     - array (fF)
     - tile alone (fF)
   * - bl15 to blb14
     - 0.2527
     - none
   * - blb15 to rbl
     - 0.2527
     - none
   * - bl15, all
     - 6.712
     - 6.710
   * - bl15 to vss
     - 2.240
     - 2.551
   * - blb15, all
     - 6.628
     - 6.624
   * - blb15 to vss
     - 3.116
     - 3.427
   * - rbl, all
     - 6.166
     - 6.147
   * - rwl0 to rwl1
     - 0.775
     - 0.324
   * - wl8, all
     - 27.131
     - 1.659
   * - rwl0, all
     - 3.602
     - 1.629

A tile extracted alone puts the fringe toward its neighbour on vss, so the
named couplings add about 0.25 fF to each bitline and to rbl that the
assembled array does not have. The tile bench carries both named capacitors
(0.253 fF), the wordline wire outside the tile (25.5 fF), the replica
wordline wire outside the tile (1.4 to 1.5 fF to ground and the couplings
between replica wordlines, 0.45 and 0.1 fF), and pch_b less the two tiles'
share (29.1 fF).

Nominal agreement with the macro bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The macro figures are the reads of row 8, column 15, in the macro runs at tt
of commit 685d8c5 (pattern 0 puts 0x5555 in row 8, pattern 1 puts 0xAAAA),
taken from each run's ``macro.raw`` with ``python3 -m alsrep.row_read
macro.raw 8 15``. The column figures are ``split_zero_mv``, ``sae_zero_ns``,
``split_one_mv`` and ``sae_one_ns`` of ``signoff sim signoff/alsrep.toml column
--corner tt --samples 0`` and ``signoff sim signoff/alsrep_array.toml column
--corner tt``. SAE is taken from the rising clock edge at the core pin, and
every run calibrated to code 6.

.. list-table::
   :header-rows: 1

   * - Bench
     - SAE, 0 (ps)
     - split, 0 (mV)
     - SAE, 1 (ps)
     - split, 1 (mV)
   * - macro
     - 933.42
     - 988.37
     - 933.43
     - 1017.56
   * - column, tiles
     - 931.30 (-2.1)
     - 987.30 (-1.1)
     - 931.03 (-2.4)
     - 1015.20 (-2.4)
   * - column, whole array
     - 929.52 (-3.9)
     - 977.30 (-11.1)
     - 930.09 (-3.3)
     - 1021.06 (+3.5)

SAE agrees within 5 ps in every case, and the tile bench's split within 3 mV.
The whole-array column bench misses the 3 mV in both polarities. Three causes
were found, two of which were fixed in the tile bench before these runs
(design notes). The third is the solver. Copies of both decks, run at tt
under other bench names with only the solver settings changed, gave:

.. list-table::
   :header-rows: 1

   * - Deck and settings
     - SAE, 0 (ps)
     - split, 0 (mV)
     - SAE, 1 (ps)
     - split, 1 (mV)
   * - tiles, as signed off (reltol 1e-3, 100 ps step)
     - 931.30
     - 987.30
     - 931.03
     - 1015.20
   * - tiles, reltol 1.25e-3 and 1 ns step, as the macro bench
     - 931.57
     - 974.64
     - 931.44
     - 1003.00
   * - tiles, reltol 1e-4 and 10 ps step
     - 927.77
     - 970.59
     - 927.57
     - 998.38
   * - whole array, as signed off
     - 929.52
     - 977.30
     - 930.09
     - 1021.06
   * - whole array, reltol 1e-4 and 10 ps step
     - 927.35
     - 978.57
     - 926.83
     - 1007.11

The solver settings alone move the split by 1 to 17 mV and SAE by up to
3.5 ps, more than the 3 mV allowed, and not by the same amount in both
polarities.
With the fine settings the tile bench reads 8.0 and 8.7 mV under the whole
array, with SAE within 0.8 ps, which is the extra 0.25 fF on its bitlines
and rbl. The macro bench reads 9.8 and 10.5 mV over the fine whole array,
with SAE 6.1 and 6.6 ps later. Its SAE also varies by 5 ps between rows at the
same code (930.17 ps for row 14 to 935.15 ps for row 7 in pattern 0,
``python3 -m alsrep.row_read macro.raw ROW 15``), while its reads of rows 0,
4, 8 and 12, on pa0, all lie between 933.42 and 933.91 ps. No macro run with the fine settings was made.

Cost and results
~~~~~~~~~~~~~~~~

CPU time is the ``Total elapsed time`` that each ngspice run prints. The two
tile decks were compared side by side at ss_cold, sample 1 (``signoff sim ...
column --corner ss_cold --samples 2 -j 1``, each as a copy with ``rusage``
after every run): the deck of commit 21e87b8 took 53.0 s and 6,449
transient iterations, the deck of this work 50.4 s and 6,365, with 8,286 and
8,772 equations. The 50-sample run below took 42.1 CPU minutes (50.5 s a
sample, 70.7 s at most) while other simulations shared the machine,
against 33.7 in the CI run of commit 641f1cc. The five runs of the
whole-array column bench, now six cycles in place of five, took 16.9 CPU
minutes (148 to 278 s a corner) against 17.6 in that CI run. Run side by
side at ss_cold (``signoff sim ... column --corner ss_cold``, the deck of
commit 21e87b8 through a copy of its configuration), the six-cycle deck took
163.4 s and the five-cycle deck 191.7 s, which read row 15 at 994.16 mV.

``signoff sim signoff/alsrep.toml column --corner ss_cold -j 2`` (50
samples): every sample calibrated to code 6 with no fail. The least split is
613.83 mV, at sample 45 with row 8 holding 0 (SAE 1.4046 ns, and
926.55 mV holding 1), and the greatest 1158.59 mV at sample 21. The next least are
686.11 mV (sample 11) and 687.98 mV (sample 4). On schematic tiles reading
row 15 the least was 741.3 mV, also at sample 45.

``signoff sim signoff/alsrep_array.toml column --corner
tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2``, code 6 at every corner:

Model decks on driven blocks and the guard by bisection
--------------------------------------------------------

The sense deck now drives its blocks as the core does (Real-number model,
Sense deck): rbl from eight replica cells on the rest of c_rbl, each sense
amplifier from its own bitline pair with a cell and the rest of c_bl, and the
clock, wordlines and latched request through sky130_fd_sc_hd__buf_2. t_guard
is the falling-edge offset from SAE at which the error gate's flag flips,
found by bisection. The wordline deck also lost 27 fF on pch_b that the
extracted array in it already holds (design notes). The model bench at every
corner is this command, on commit 0f63111::

   signoff sim signoff/alsrep.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --out build/model_all -j 2

.. list-table::
   :header-rows: 1

   * - Corner
     - flips, written, risen
     - highest line in a blocked access
     - time points
     - CPU (s)
   * - tt
     - 0, 16, 0
     - rwl0 at 1.79%
     - 1,466
     - 199.5
   * - ss_cold
     - 0, 16, 0
     - rwl0 at 1.14%
     - 1,421
     - 182.4
   * - ff_hot
     - 0, 16, 0
     - rwl0 at 2.26%
     - 1,461
     - 136.8
   * - sf_hot
     - 0, 16, 0
     - rwl0 at 1.92%
     - 1,405
     - 136.3
   * - fs_cold
     - 0, 16, 0
     - rwl0 at 1.73%
     - 1,454
     - 139.8

Other simulations shared the machine during these runs, so their times are
high. For the cost against the former deck, both were run side by side at tt
with ``signoff sim -j 1 signoff/alsrep.toml wlen --corner tt``, one in a
clone of commit 246b819 and one on commit 1c6350e, whose deck is that of
332afeb:

.. list-table::
   :header-rows: 1

   * - Deck
     - Cycles
     - Simulated time
     - Time points
     - CPU (s)
   * - commit 246b819, six rows blocked
     - 10
     - 105 ns
     - 887
     - 90.3
   * - commit 1c6350e, every row blocked
     - 19
     - 151.05 ns
     - 1,466
     - 140.1

A run costs 55% more, about 0.8 CPU minutes. Five runs in the wlen bench
and five in the fault ``wlen_short`` add about 8 CPU minutes to the
sign-off. The former deck's highest blocked line at tt in the same pair was
rwl0 at 1.95%, in its blocked write of row 6.

A short on row 7
----------------

A copy of ``faults/wlen_short.patch`` moved to row 7, with the same driver
copy placed on ``xrow7``, was applied to a clone of commit 332afeb under
/tmp. ``signoff sim -j 2 signoff/alsrep.toml wlen --corner tt,ss_cold`` gave
0 flips, 16 bits written and 1 risen wordline at both corners, so
wl_en_no_wordline fails. wl7 rose to the full supply in the blocked write of
row 7 (cycle 17) and crossed half the supply 0.815 ns (tt) and 1.224 ns
(ss_cold) after the clock, whose falling edge came 2.5 ns after it. The
former deck never blocked row 7, so it passed this short. The moved patch is
not committed.

The committed ``wlen_short`` (row 10) was run by the fault check of
``signoff run -j 2 signoff/alsrep.toml --only faults`` on commit 1c6350e,
whose faulted run of wl_en_no_wordline failed at all five corners with
1 risen wordline. wl10 rose to the full supply in the blocked write of
row 10 (cycle 2) and crossed half the supply after the clock as follows.

     - code
     - model access (ns)
     - core access (ns)
     - error (%)
     - model SAE (ns)
     - core SAE (ns)
     - model split (mV)
     - core split (mV)
     - CPU (s)
   * - tt
     - 6
     - 1.3851
     - 1.4104
     - 1.79
     - 0.9055
     - 0.9315
     - 1298.7
     - 1027.0
     - 114.3
   * - ss_cold
     - 6
     - 2.2127
     - 2.2643
     - 2.28
     - 1.3738
     - 1.4252
     - 1226.6
     - 991.9
     - 118.3
   * - ff_hot
     - 6
     - 1.0448
     - 1.0562
     - 1.08
     - 0.6959
     - 0.7089
     - 1328.2
     - 1025.6
     - 110.4
   * - sf_hot
     - 6
     - 1.6967
     - 1.7226
     - 1.50
     - 1.1020
     - 1.1290
     - 1301.5
     - 1088.3
     - 106.4
   * - fs_cold
     - 6
     - 1.6900
     - 1.7303
     - 2.33
     - 1.0929
     - 1.1350
     - 1030.7
     - 768.3
     - 107.6

model_agreement holds at every corner, from 1.08% (ff_hot) to 2.33% (fs_cold).
The CPU column sums user and system time from ``cpu.log`` of each run
folder, 557 s (9.3 minutes) for the five corners and 5 min 40 s of wall time
with two runs at once. The sense deck takes 28.8 to 37.0 s of it at each
corner (160 s in all), the load deck 21 to 23 s, the wordline deck 19 to 22 s
and the core read 34 to 37 s. The same bench at tt on commit 6341050, before
these changes, took 87.4 s, of which 8.8 s went to its three sense runs
(``signoff sim signoff/alsrep.toml model --corner tt --out build/model_base_tt``).
Sixteen of the sense deck's transients are about 2 s each, twelve of them the
guard's bisection.

At tt the earlier deck gave an access error of 0.05% (same command at tt,
commit 6341050). Its wordline deck put the wordline 28 ps late (0.7574 ns
against 0.7290 ns on the core), which offset the model's early SAE. With
pch_b corrected, t_wl is 0.7267 ns, and the model's SAE lies 13 to 51 ps
before the core's at every corner, as the replica equation takes the full
cell current all the way to v_trip.

The parameters from the block decks (times in ns, voltages in V, capacitances
in fF, currents in uA) are below. i_cell, v_sat, v_trip, c_bl and c_rbl are
unchanged from the earlier record.

     - 6
   * - simulated periods
     - 41
     - 41
     - 71.55
     - 41
     - 41
     - 71.56
   * - transient iterations
     - 44,162
     - 44,100
     - 79,119
     - 47,034
     - 47,147
     - 84,141
   * - CPU (s)
     - 721.6
     - 836.2
     - 1,109.1
     - 759.1
     - 770.3
     - 1,149.2

Every figure of the combined run is within 2 ps or 0.1% of the worse of the
two separate runs: access 1.7 ps over at tt, the split 0.06% and 0.05% over
the least, the energy within 0.02% of the larger. Per half, the combined run
prints the checkerboard's access, split and energy beside the inverse's
(2.3233 ns, 949.09 mV and 4.7528 pJ against 2.3408 ns, 959.51 mV and
4.7580 pJ at ss_cold). A combined run takes 10.4% (tt) and 10.7% (ss_cold)
fewer iterations than the two separate runs, since the reset, the search and
one trailing idle cycle are paid once and no idle cycle follows the last
read.

The other corners and the 200 MHz stretch row, from the same commit and
command (``--at period_ns=5`` for 200 MHz):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - wl10 at half the supply (ns)
     - 0.808
     - 1.216
     - 0.629
     - 0.978
     - 0.984

That ``signoff run`` was stopped before its end. Its check of the clean
project ran ``signoff run --only =spec`` with no row named, so it began the
whole specification (the macro bench at tt and then at ss_cold) and would
have taken hours. The faulted runs of ``wlen_short`` and ``pulldown_narrow``
had ended by then, the second with read_snm passing as a listed miss.
``guard_missing`` and ``sa_pair_minimum`` were not reached, and the run gave
no verdict.

Planted fault pulldown_narrow against lvs
-----------------------------------------

``signoff/alsrep_array.toml`` carries ``faults/pulldown_narrow.patch`` a
second time as ``pulldown_narrow_lvs``, with fails = "lvs". The bitcell is
not changed, and the entry against read_snm stays as a listed miss.
``signoff run -j 2 signoff/alsrep_array.toml --only faults`` on commit
1c6350e passed both faults of that configuration in 16 s.
``pulldown_narrow_lvs`` was caught by lvs of alsrep_array, which reported
the pull-downs at W=0.42 L=0.15 in the schematic and W=0.84 L=0.15 in the
layout (xcol0/xr0/xpdl and xpdr first, then more). ``short_pitch`` was caught by drc (1,026 violations
of poly.2).

Planted fault sa_pair_minimum
-----------------------------

``faults/sa_pair_minimum.patch`` types the sense amplifier's input pair at
0.42/0.15 um in place of 2/0.5 um, with its junction areas and perimeters.
Every run below is ``signoff sim -j 1 signoff/alsrep.toml offset --corner
tt``, 50 fixed-seed samples.

     - t_wl, dt_wl
     - t_buffer 1, 8
     - split low, mid, high
     - t_out low, mid, high
     - t_guard
   * - tt
     - 0.7267, 0.0698
     - 0.2817, 0.2300
     - 0.390, 1.075, 1.773
     - 0.4789, 0.4788, 0.4811
     - 0.7492
   * - ss_cold
     - 1.0942, 0.0983
     - 0.4615, 0.3512
     - 0.315, 0.919, 1.578
     - 0.8387, 0.8384, 0.8393
     - 1.1513
   * - ff_hot
     - 0.5711, 0.0606
     - 0.1962, 0.1714
     - 0.534, 1.264, 1.943
     - 0.3493, 0.3489, 0.3488
     - 0.5594
   * - sf_hot
     - 0.8831, 0.0874
     - 0.3403, 0.2859
     - 0.474, 1.060, 1.571
     - 0.5936, 0.5933, 0.5959
     - 0.9958
   * - fs_cold
     - 0.8839, 0.0812
     - 0.3650, 0.2676
     - 0.236, 0.860, 1.590
     - 0.5966, 0.5968, 0.5979
     - 0.8940

With the bitlines on their own capacitance, t_out hardly depends on the split
(under 3 ps at every corner), because the bitline goes on falling while the
amplifier resolves. The devices that the sense deck puts on a bitline came
to 3.52 to 3.77 fF and those on rbl to 7.39 to 8.17 fF (load deck), so the
fill capacitors are 13.2 to 15.4 fF and 9.9 to 11.3 fF.

Guard
~~~~~

The table gives, at each corner, the guard as the error gate's lag (SAE to
its guarded SAE less the clock to its register clock, measured in the first
run of the same deck, which is how t_guard was defined before) and the guard
by bisection. The last column is the bracket left by the twelfth step, from
the same runs.

   * - Figure
     - ff_hot
     - sf_hot
     - fs_cold
     - tt, 5 ns period
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - access (ns)
     - 1.0819
     - 1.7689
     - 1.7741
     - 1.4480
   * - earliest dout change (ns)
     - 1.0103
     - 1.6258
     - 1.6432
     - 1.3376
   * - split (mV)
     - 980.54
     - 1054.00
     - 718.21
     - 970.81
   * - read energy (pJ)
     - 7.2829
     - 4.5434
     - 4.7338
     - 5.7708
   * - dt_wl (ps)
     - 68.58
     - 97.84
     - 89.10
     - 76.80
   * - SAE after clk (ns)
     - 0.7286
     - 1.1632
     - 1.1717
     - 0.9594
   * - code
     - 6
     - 6
     - 6
     - 6
   * - simulated periods
     - 72.55
     - 71.56
     - 71.56
     - 71.61
   * - transient iterations
     - 75,762
     - 74,454
     - 80,339
     - 75,390
   * - CPU (s)
     - 1,139.6
     - 1,081.4
     - 1,148.8
     - 1,036.7

The earliest dout change at tt and ss_cold is 1.3351 and 2.0615 ns. At
ff_hot reset is released after the second clock edge, not the first, so the
run is one period longer. Every corner calibrates to code 6 and every figure
stays within 2.1 ps or 0.2% of the CI run of commit 4f2b082 (datasheet). The
speed_200 row is met with no errors.

A sign-off of the macro rows now takes six runs in place of twelve: 358.8
simulated periods at 100 MHz and 71.6 at 200 MHz, 430 in all against 492
(41 a run). At the 146 CPU minutes that the twelve runs took in the CI run
of commit 641f1cc, that is about 128 CPU minutes, or 131 by the iteration
counts above.

The peak memory of the combined run at ss_cold, sampled from
``/proc/PID/status`` of its ngspice process every 3 s up to 3 s before it
ended, is a VmHWM of 3,054,888 kB (2.91 GiB). ngspice's own ``Maximum ngspice
program size`` is 3,073.1 MB, against 3,067.1 MB for a separate run of the
old deck at ss_cold, so the longer run holds no more memory. The Makefile
bounds parallel runs at 3.6 GB each, 20% over the larger of the two
figures (3.0 GB).

Flag plan by row
----------------

The flag plan keeps the steps that the flag rows need and ends at the edge
that closes its last step, where the testbench raises ``done`` and ngspice
stops, as in the macro bench. The steps after ready:

.. list-table::
   :header-rows: 1

   * - Netlist and deck
     - Samples with a figure
     - Offset range (mV)
     - Sigma (mV)
     - CPU, 50 samples (s)
   * - design, offset deck of commit 246b819 (+-100 mV)
     - 50
     - -25.29 to 16.11
     - 9.851
     - 152.4
   * - design, commit 1c6350e (+-400 mV)
     - 50, each equal to the run above
     - -25.29 to 16.11
     - 9.851
     - 173.1
   * - patch on a clone of 246b819 (+-100 mV)
     - 36
     - 14 samples outside +-100 mV
     - none for the row (54.3 over the 36)
     - 152.6
   * - patch on a clone of 1c6350e (+-400 mV)
     - 50
     - -243.46 to 208.30
     - 92.41
     - 178.8

With the patch, offset_sigma misses its 15 mV limit by a factor of six. The
bench's former range left 14 samples without a figure, so the row failed as
not measured rather than on its sigma (Design notes, section "Offset bench
range and a minimum input pair"). The CPU is the sum of the ngspice times of
the 50 samples. The wider range costs 14% more on the design (two more
transients a sample, 14 in place of 12), about 0.35 CPU minutes a sign-off.
The fault check of ``signoff run`` was not reached for this fault (section
"A short on row 7" above).

     - split, 0 (mV)
     - split, 1 (mV)
     - SAE, 0 (ns)
     - SAE, 1 (ns)
     - CPU (s)
   * - tt
     - 977.30
     - 1021.06
     - 0.92952
     - 0.93009
     - 200.2
   * - ss_cold
     - 954.71
     - 958.39
     - 1.42406
     - 1.42043
     - 148.2
   * - ff_hot
     - 975.81
     - 1010.28
     - 0.70681
     - 0.70705
     - 277.9
   * - sf_hot
     - 1041.15
     - 1066.29
     - 1.12775
     - 1.12735
     - 198.2
   * - fs_cold
     - 735.49
     - 760.83
     - 1.13432
     - 1.13456
     - 192.4

split_extracted is 735.49 mV at fs_cold, against 783.6 mV when row 15 was
read. The macro's least split at fs_cold is 717.9 mV and at ss_cold 948.6 mV
(README), both at row 8 of column 15.

   * - Corner
     - lag (ns)
     - bisection (ns)
     - difference (ps)
     - last bracket (ps)
   * - tt
     - 0.5336
     - 0.7492
     - 215.6
     - 0.85
   * - ss_cold
     - 0.7928
     - 1.1513
     - 358.5
     - 1.00
   * - ff_hot
     - 0.4117
     - 0.5594
     - 147.6
     - 0.65
   * - sf_hot
     - 0.7373
     - 0.9958
     - 258.5
     - 1.00
   * - fs_cold
     - 0.6135
     - 0.8940
     - 280.5
     - 1.00

The gate needs the fired latch, the miss gate and its master latch to settle
after the guarded SAE, 148 to 359 ps that the lag left out.

Flag bench reads against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flag bench ran once at each corner on commit 6341050, one run at a time::

   signoff sim signoff/alsrep.toml flag --corner C --out build/flag_runs/C

Every row met at every corner (misses 5, 5, 3, 4 and 4 at tt, ss_cold,
ff_hot, sf_hot and fs_cold), and each run took 444 to 496 s of CPU. For every
read after ready,
``python3 -m alsrep.guard build/flag_runs/C/spec/flag/C/flag.raw build/model_all/spec/model/C/command.log``
compares the circuit's flag at the end of the cycle with the model's decision
(model SAE later than the falling edge less t_guard). The offset below is the
falling edge at the core pin less the SAE that the run's full reads give
(0.930, 1.425, 0.708, 1.130 and 1.134 ns after the rising edge). The circuit's
flag (c) and the model's (m) are 1 for a flagged read.

.. list-table::
   :header-rows: 1

   * - Read
     - tt offset, c, m
     - ss_cold offset, c, m
     - ff_hot offset, c, m
     - sf_hot offset, c, m
     - fs_cold offset, c, m
   * - cut at SAE less the guard (0.2 ns)
     - -0.202, 1, 1
     - -0.214, 1, 1
     - -0.195, 1, 1
     - -0.194, 1, 1
     - -0.184, 1, 1
   * - cut at SAE - 20 ps
     - -0.022, 1, 1
     - -0.038, 1, 1
     - -0.013, 1, 1
     - -0.014, 1, 1
     - -0.013, 1, 1
   * - cut at SAE
     - -0.005, 1, 1
     - -0.012, 1, 1
     - 0.001, 1, 1
     - 0.002, 1, 1
     - 0.003, 1, 1
   * - cut at SAE + 20 ps
     - 0.019, 1, 1
     - 0.003, 1, 1
     - 0.029, 1, 1
     - 0.026, 1, 1
     - 0.034, 1, 1
   * - cut at SAE + 50 ps
     - 0.045, 1, 1
     - 0.031, 1, 1
     - 0.057, 1, 1
     - 0.054, 1, 1
     - 0.055, 1, 1
   * - cut too short for any wordline
     - -0.630, 1, 1
     - not at the core
     - -0.401, 1, 1
     - -0.819, 1, 1
     - -0.835, 1, 1
   * - first 1.2 ns read
     - 0.273, 1, 1
     - -0.248, 1, 1
     - 0.502, 1, 1
     - 0.081, 1, 1
     - 0.055, 1, 1
   * - second 1.2 ns read
     - 0.284, 1, 1
     - -0.243, 1, 1
     - 0.502, 0, 1
     - 0.089, 1, 1
     - 0.089, 1, 1

Every cut read agrees at every corner, and so does every full read (eight a
run, nine at ss_cold, none flagged, the falling edge 3.7 to 4.3 ns after
SAE). At ss_cold the
0.13 ns clock pulse of the shortest cut (0.3 ns less the bench's 0.17 ns
skew correction at its source) does not pass the bench's two clock buffers,
so that read never reaches the core. The cut reads all lie within 0.06 ns of
SAE, far inside every corner's t_guard, so they check the side on which both
flag. The nearest the reads come to the flip is the first 1.2 ns read at
ff_hot, 0.502 ns after SAE against a t_guard of 0.559 ns, which both flag.

The one disagreement is the second 1.2 ns read at ff_hot, which the circuit
leaves unflagged 0.510 ns after its own SAE. It follows a 1.2 ns low phase, in
which the first read's SAE falls only after the next rising edge, and the
error gate's fired latch is then set by the first read's guarded SAE (design
notes). That read's data were valid, but the same path leaves a miss
unflagged. The model keeps the settled gate and flags the read.

Model calibration at every corner, driven decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model_calibration`` on commit c0df4b1 ran the block decks and the
model's search at each corner, at the 10 ns clock and at 5, 4 and 3 ns,
in 5 min 42 s of user time for the five corners::

   signoff sim benches/model.toml model_calibration --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 2 --out build/model_calibration

   * - Step
     - Access
     - Rows
   * - 0, 1
     - reads of rows 0 and 15 at the nominal clock, which time SAE for the
       cuts
     - flag_calibrated
   * - 2
     - cut read of row 15 at SAE less the guard
     - flag_on_miss, flag_misses_seen
   * - 3
     - write of row 1 after that cut (design review R1)
     - flag_calibrated
   * - 4
     - cut at SAE - 20 ps
     - flag_on_miss (R11)
   * - 5
     - blocked write of row 2 after that cut (R1)
     - flag_calibrated
   * - 6
     - cut at SAE
     - flag_on_miss (R11)
   * - 7
     - read of row 0 at the nominal clock after that cut
     - flag_calibrated
   * - 8, 9
     - cuts at SAE + 20 and + 50 ps
     - flag_on_miss (R11)
   * - 10
     - cut of 0.3 ns, too short for any wordline, so SAE never rises
     - flag_on_miss, flag_misses_seen (R11)
   * - 11, 12
     - reads of rows 1 and 2 with a 1.2 ns high phase, the second after a
       1.2 ns low phase
     - flag_on_miss

The old plan (commit 246b819) had two more reads at the nominal clock before
the cuts, three more nominal reads between cuts (rows 1, 2 and 15), an idle
step, and idle cycles to its fixed end at 255 ns. At tt it simulated 29
rising edges and 255 ns in 6,140 time points, the new one 21 edges and
169.0 ns in 4,225 points (31% fewer). The runs below were made while four to
eight other simulations shared the machine, so their CPU times scatter.

.. list-table::
   :header-rows: 1

   * - Corner
     - misses
     - unflagged misses
     - false flags
     - flag rise delay (ns)
     - flag fall delay (ns)
     - earliest flag change (ns)
     - CPU (s)
   * - tt
     - 4
     - 0
     - 0
     - 0.2005
     - 0.2895
     - 0.2000
     - 456.7
   * - ss_cold
     - 6
     - 0
     - 0
     - 0.3138
     - 0.4798
     - 0.3123
     - 367.8
   * - ff_hot
     - 3
     - 0
     - 0
     - 0.1516
     - 0.2014
     - 0.1511
     - 297.5
   * - sf_hot
     - 5
     - 0
     - 0
     - 0.2378
     - 0.3490
     - 0.2368
     - 276.1
   * - fs_cold
     - 4
     - 0
     - 0
     - 0.2476
     - 0.3603
     - 0.2470
     - 298.7
   * - tt, old plan
     - 4
     - 0
     - 0
     -
     -
     -
     - 406.7

The new plan's runs are ``signoff sim signoff/alsrep.toml flag --corner C``
of commit 4a44231 (tt and ss_cold) and 9278415 (the other corners, same flag
deck). The old plan's run is the same command on a copy of commit 246b819
(``git archive``). Every flag row is met at every corner. The CI run of
commit 4f2b082 counted 4, 5, 3, 5 and 5 misses with the old plan. The
flag delays are taken from the falling clock edge at the core pin to the
flag crossing half the supply, the largest of each direction and the least
of both, over every flag change after reset release. The flag sign-off now
simulates 21 or 22 rising edges a run in place of 29, which at the
44.5 CPU minutes of the CI run of commit 641f1cc comes to about 32 CPU
minutes.

The trimmed deck was also run at the macro bench's 1 ns largest step and
reltol 1.25e-3, on a copy of ``benches/flag.sp`` made by::

   sed -e 's#^\.include preset.inc#.include ../benches/preset.inc#' \
       -e 's#^\.tran 100p #.options reltol=1.25e-3\n.tran 1n #' benches/flag.sp > build/flag_step.sp

and run as bench ``flag_step`` of a configuration in ``build/`` that
includes ``signoff/alsrep.toml`` (``signoff sim build/flag_step.toml
flag_step --corner C``, commits 9278415 and 991dc00, same flag deck). Every
row kept its verdict, but two cut reads fell on the other side of their SAE:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 ns
     - 5 ns
     - 4 ns
     - 3 ns
     - model access at 10 ns (ns)
   * - tt
     - code 6
     - code 6
     - code 6
     - fail
     - 1.3851
   * - ss_cold
     - code 6
     - fail
     - fail
     - fail
     - 2.2127
   * - ff_hot
     - code 6
     - code 6
     - code 6
     - code 6
     - 1.0448
   * - sf_hot
     - code 6
     - code 6
     - fail
     - fail
     - 1.6967
   * - fs_cold
     - code 6
     - code 6
     - code 6
     - fail
     - 1.6900

The search now fails once SAE plus the wider t_guard passes the falling edge:
at tt with a 3 ns clock (0.906 + 0.749 ns against 1.5 ns), at ss_cold with a
5 ns clock (1.374 + 1.151 ns against 2.5 ns) and at sf_hot with a 4 ns clock
(1.102 + 0.996 ns against 2 ns). The earlier record passed all three. In the
failing searches the model's testbench counts 20 to 38 errors, because the
core is left at code 0 and its reads are flagged. These short clocks were not
run on the transistors.

Typical parameters
~~~~~~~~~~~~~~~~~~

``model/typical.params`` now holds the tt parameters of the model bench above,
rounded by hand (t_guard 0.75 ns). On commit 672d488, ``make logic`` gave
failures = 0 over the six cases, and ``make model_check`` gave code 6, an
access of 1.3885 ns and no error. The planted fault ``guard_missing``, applied
to a copy of that commit, gave 8 failures in ``python3 -m alsrep.logic``, as
before. The parameter files of the logic bench's other dies and of
``model/corners`` were not changed.

     - misses, 100 ps
     - misses, 1 ns
     - cut reads that changed
     - CPU (s), 1 ns
   * - tt
     - 4
     - 3
     - SAE - 20 ps: high phase 0.9411 ns and no SAE, against 0.9605 ns and
       SAE at 0.9575 ns
     - 269.9
   * - ss_cold
     - 6
     - 6
     - none
     - 270.6
   * - ff_hot
     - 3
     - 3
     - none
     - 273.5
   * - sf_hot
     - 5
     - 4
     - SAE + 0: high phase 1.1599 ns and no SAE, against 1.1714 ns and SAE
       at 1.1623 ns
     - 227.5
   * - fs_cold
     - 4
     - 4
     - none
     - 250.4

The cuts are placed from the SAE time that Icarus measures in the same run,
and at the 1 ns step that time and the high-phase skew moved the cut edges by
up to 19 ps. The flag delays moved by 2.3 ps at most. The 1 ns step is not
kept.

Controller timing of dout and flag
----------------------------------

``flow/alsrep_cal.sdc`` takes the figures of the two benches above over the
five corners. core_dout is timed from the rising edge, from 1.01 ns (the
least earliest dout change, 1.0103 ns at ff_hot) to 2.35 ns (the largest
access, 2.3408 ns at ss_cold). The earliest change counts the search's reads
too, since the controller uses dout only in its search. The search's reads
below code 6 are not in the macro bench, and at ss_cold they were up to
0.3 ns slower on the schematic (code sweep above), which the setup slack of
core_dout covers. core_flag is timed from the falling edge, from 0.15 ns
(0.1511 ns at ff_hot) to 0.48 ns (the falling flag at ss_cold, 0.4798 ns).
The flow bench on commit 991dc00::

   signoff sim signoff/alsrep.toml flow --corner tt --out build/flow_sim

gave a setup slack of 1.327 ns (slow corner, core_flag to code[2], against
1.429 ns from core_dout to code[2] with both pins at 0.2 ns after the falling
edge), a hold slack of 0.266 ns (fast corner, fail to its output, unchanged)
and no route violations.

Error gate against a stale SAE
------------------------------

The flag bench of commit 49b0381 ends with a cut read at SAE less the guard after
a 1.2 ns low phase. Each figure is from ``signoff sim signoff/alsrep.toml flag
--corner C``, with the error gate before its change (low-seen from the first
guard stage) and after it (low-seen from the guarded SAE).

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate
     - Misses
     - Unflagged misses
     - False flags
     - Flag rise delay (ns)
     - Flag fall delay (ns)
   * - tt
     - before
     - 5
     - 0
     - 0
     - 0.2044
     - 0.2937
   * - ff_hot
     - before
     - 4
     - 1
     - 0
     - 0.1540
     - 0.2054
   * - tt
     - after
     - 5
     - 0
     - 0
     - 0.2044
     - 0.2942
   * - ss_cold
     - after
     - 7
     - 0
     - 0
     - 0.3210
     - 0.4888
   * - ff_hot
     - after
     - 4
     - 0
     - 0
     - 0.1543
     - 0.2054
   * - sf_hot
     - after
     - 5
     - 0
     - 0
     - 0.2425
     - 0.3554
   * - fs_cold
     - after
     - 5
     - 0
     - 0
     - 0.2521
     - 0.3659

At ff_hot the short read before the last cut has its SAE 0.70 ns after the
clock, and that SAE falls 0.08 ns after the cut's rising edge. With the old
gate the stale guarded SAE set the fired latch, and the cut, whose SAE never
rose, went unflagged. At tt the short read before it misses, so no stale SAE
reaches the cut. With the changed gate every flag row holds at the five
corners. The runs read calibrated reads as nominal within 10% of the half
period, and at ss_cold their high phase at the core pin is 5.11 to 5.12 ns.


Sign-off time with one macro run a corner
-----------------------------------------

The clean-clone ``.ci/run`` of commit b641ce8 ran both configurations side by
side (``make check``, five job slots for the macro configuration and one for
the array's). It took 83 minutes and ended with SIGNOFF FAIL for the macro
configuration, because the model bench stopped at ss_cold (design notes,
"Model sense deck read the flag before the register had switched"), and
SIGNOFF OPEN for the array's. Every other row passed, and the planted faults
were caught but for the listed miss. The ngspice runs took 286 CPU minutes by
their own ``Total elapsed time``:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - macro, five corners
     - 5
     - 117.8
   * - macro at 200 MHz, tt
     - 1
     - 21.8
   * - column tile bench, ss_cold
     - 50
     - 53.7
   * - flag
     - 5
     - 37.8
   * - whole-array column (array configuration)
     - 5
     - 21.3
   * - wlen
     - 5
     - 12.3
   * - fault wlen_short
     - 5
     - 12.8
   * - offset and fault sa_pair_minimum
     - 100
     - 7.6
   * - leak
     - 1
     - 0.9
   * - snm and fault pulldown_narrow
     - 10
     - under 0.1

The runs start in the order of the locked rows, one at a time as slots free.
From the run folders' file times: the five macro runs took the first 25
minutes, the array configuration's five column runs ran beside them in their
own slot and ended at 22 minutes, the 50 column tile samples ran from 22 to
34 minutes, then the offset, snm, wlen, flag and model benches until 48
minutes. The 200 MHz macro run of speed_200, whose row is the second last of
the lock, started only then and ran alone for 22 minutes to 69 minutes. The
faults check followed and took 13 minutes, running two fault runs at a time.
A macro run took 22 to 25 CPU minutes here against 21 on a quieter machine,
and a column tile sample 64 CPU seconds against 50, because the runs share
the memory bandwidth of the machine.

The wall time is therefore set by the order of the rows and by the faults
check, not by the number of slots alone. With the 200 MHz run started among
the first macro runs, the same work would end about 20 minutes sooner.

Sign-off time after the review's repairs
----------------------------------------

The clean-clone ``.ci/run`` of commit 3bd71db ended with SIGNOFF FAIL after
118.7 minutes: the macro runs at ss_cold and fs_cold passed the bench's
45-minute time-out (design notes, "Macro runs timed out on a slower CI
machine"). It ran on a first-generation AMD EPYC with 8 cores under KVM,
and a separate fault run, and later three macro runs of the drawn
periphery, shared the machine with it, so its times are not used here.

The clean-clone ``.ci/run`` of commit 9a740f7, with the time-out at 90
minutes and nothing else running, was green: SIGNOFF OPEN for both
configurations after 108.6 minutes, every binding row met, ``wlen_short``,
``sa_pair_minimum`` and ``guard_missing`` caught in the macro configuration,
``short_pitch`` and ``pulldown_narrow_lvs`` in the array's, and
``pulldown_narrow`` against read_snm the listed miss. The CPU minutes by
bench are in the README's table, each ngspice run counted by its own elapsed
time: about 501 in all. From the run folders' file times, counted from the
start of ``.ci/run``:

.. list-table::
   :header-rows: 1

   * - Runs
     - From (minutes)
     - To (minutes)
   * - the five macro runs, 33.5 to 37.3 minutes each
     - 1
     - 38
   * - the array configuration: drc, lvs, pex and five column runs of 7 to
       17 minutes, one at a time
     - 1
     - 57
   * - the 50 column tile samples, one slot beside the macro runs and then
       six
     - 1
     - 50
   * - offset, snm, wlen, flag and model
     - 48
     - 69
   * - the 200 MHz macro run of speed_200, 27.9 minutes
     - 65
     - 93
   * - the faults check; wlen_short's five wlen runs one after another
     - 93
     - 109

The same work took 83 minutes in the CI run of commit b641ce8 on another
machine, where a macro run took 23.6 minutes on average. On this machine a
column tile sample took 2.2 minutes against 1.1, and the 200 MHz run, alone
for most of its time, 27.9 minutes. From minute 69 to the end at most two
runs are active, so the last 40 minutes are the 200 MHz run and the fault
wlen_short, each one run long. Starting the 200 MHz run among the first
macro runs would need its row earlier in the locked limits.
