Recorded runs
=============

These runs are too long for CI or compare two benches. Each is a make target.
The figures below are copied from the logs of the runs named, all on the
schematic, at the settings of this commit (KLU, device bypass, 100 ps TSTEP)
unless a run says otherwise.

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

Read energy by block group
--------------------------

``make energy_breakdown`` runs the energy bench (``benches/energy.sp``) at tt.
The bench holds the core alone with code tied to 6, the code that every corner
calibrates to, and reads rows 1 to 6 after one idle cycle. Each block group of
the core draws its supply through its own zero-volt meter in
``spice/alsrep_core.spice``, and ``alsrep.energy`` integrates vdd times each
meter current from one rising edge to the next, as ``alsrep.macro`` does for
the whole core. The first read is left out because it follows the idle cycle.

.. list-table::
   :header-rows: 1

   * - Group
     - Blocks
     - before (pJ)
     - after (pJ)
   * - array
     - cells, precharge, replica column, replica wordline loads
     - 1.124
     - 1.132
   * - replica
     - replica select and drivers, dummy driver, replica buffer
     - 1.339
     - 1.113
   * - decoder
     - predecode and row drivers
     - 0.314
     - 0.313
   * - clock
     - clock generator
     - 1.084
     - 1.084
   * - input
     - 25 input latches
     - 0.146
     - 0.143
   * - sense
     - 16 sense amplifiers
     - 1.444
     - 1.437
   * - output
     - 16 output latches
     - 1.481
     - 1.165
   * - write
     - 16 write drivers
     - 0.001
     - 0.001
   * - flag
     - error gate
     - 0.213
     - 0.213
   * - total
     -
     - 7.147
     - 6.601

Both columns are pattern 0 at tt, run with
``signoff sim signoff/alsrep.toml energy --corner tt --at pattern=0``. The
first is the circuit of commit 7e5f163 with the meters added, the second that
of commit b3a9779. The first total agrees with the 7.13 pJ of the macro bench
at tt in the CI run of commit f2d4a80. SAE follows the clock by 1.016 ns
before and 1.033 ns after, and the split at SAE is 1488 mV before and
1541 mV after.

Split into the three parts of a read (clock rise to SAE, SAE to clock fall,
clock fall to the next rise), the bitlines and the sense amplifiers are
recharged in the low phase (1.25 and 1.16 pJ), the replica wordlines and SAE
take 0.97 pJ before SAE, and the output latches 1.19 pJ between SAE and the
falling edge, of which the dout loads take about 0.45 pJ (before the changes).
