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

PILOT_TABLE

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
agree within 5 ps and 3 mV.

.. list-table::
   :header-rows: 1

   * - Bench
     - code
     - SAE after clk (ns)
     - split (mV)
   * - column, row 15 of column 15
     - 6
     - 1.0097
     - 1435.3
   * - macro, mean SAE and worst split of 16 reads
     - 6
     - 0.9745
     - 1481.5

This comparison fails. The column bench's SAE comes 35 ps later and its split
is 46 mV smaller. The cause is not found yet. The two benches differ in the
loads of the predecode clock, the wordline enable and the replica wordline
drivers, which the column bench carries as stand-in devices and capacitors,
and in the state before the first read (an operating point in the column
bench, 5 ns of precharge in the macro bench). The split of either bench is
far above the 100 mV limit, so the split_mismatch row is not at risk from
this difference, but the column bench does not yet stand for the macro as
the plan requires.
