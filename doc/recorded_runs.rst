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
260 CPU minutes in the CI run of commit fdbcaf2, over the plan's 200 (see the README).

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
agree within 5 ps and 3 mV. The macro figures below are taken from the read of
row 15 in ``signoff sim signoff/alsrep.toml macro --corner tt --at
replica_start=1 --at pattern=0``, column 15, so that both benches look at the
same cell.

.. list-table::
   :header-rows: 1

   * - Bench
     - code
     - SAE after clk (ps)
     - split of column 15 (mV)
   * - column, 20 ps TSTEP
     - 6
     - 976.3
     - 1501.1
   * - macro, 100 ps TSTEP
     - 6
     - 974.5
     - 1513.9

SAE agrees within the 5 ps. The split does not agree within 3 mV. The column
bench prints the smaller split of row 15 holding 0 and holding 1, while the
macro read at pattern 0 has row 15 in one polarity only, so the two figures
are not yet of the same read. The comparison of the same polarity has not been
run.

With a 100 ps TSTEP the column bench put SAE 40 ps late (1.0149 ns). Its
deck has few breakpoints, so the steps across the clock edge were coarse. At
20 ps it gives the figures above. The macro bench was checked the same way
over its first six cycles at tt: at 20 ps and at 100 ps its SAE and dout times
differ by 2 ps at most, because the co-simulation bridges place breakpoints at
every edge.
