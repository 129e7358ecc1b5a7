# alsrep

alsrep is a 16-word by 16-bit single-port SRAM hard macro on sky130 for the register file of a small in-order core. A read starts on the rising clock edge and must deliver data within 4.5 ns at 100 MHz at every corner. Sense enable (SAE) is timed by a replica bitline whose strength is set by a 3-bit code, and a calibration controller picks that code at reset. An error-window gate raises `flag` when SAE has not fired by the falling edge that closes a read, and the active-high `wl_en` pin blocks every wordline so that the system can cancel a write.

The analog core is SPICE on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`, one subcircuit a block, with the array typed by a script. The calibration controller is synthesisable SystemVerilog (`rtl/alsrep_cal.sv`). A real-number SystemVerilog model of the core (`model/alsrep_model.sv`, described in `doc/model.rst`) takes its parameters from block simulations at each corner.

The datasheet, `doc/datasheet.rst`, gives the pins, timing, operating range, layout and every figure with the run that made it. `doc/benches.rst` describes the benches, `doc/recorded_runs.rst` the runs too long for CI, `doc/design_notes.rst` the failures met and their fixes, and `doc/design_review.rst` the review's findings with the tests that cover them.

## Block diagram

```
  addr[3:0] we din[15:0] wl_en          clk  rst_n
        |                                |     |
  +-----v--------------------------------v-----v----+
  | alsrep_cal: reset search, request muxes, code   |--> ready, fail, code[2:0]
  +-----+----------------------------------+--------+
        | request, wl_en (on clk fall)     | code[2:0]
  +-----v---------+  +-------------+  +----v-------------+
  | input latches |<-| clock gen   |  | replica select   |
  +--+---------+--+  | pch_b, pd   |  | 8 replica WL     |
     |         |     | clk, latch  |  | drivers          |
  +--v-----+ +-v---+ | open, oen   |  +----+-------------+
  |predec. | |write| +------+------+       | RWL[7:0]
  |2x 2->4 | |drv, |        |        +-----v--------------------------+
  +--+-----+ |dummy|        +------->| precharge, 16 column tiles,    |
     |       +--+--+                 | replica column                 |
  +--v-----------+ |  WL[15:0]       +---+-----------------+----------+
  | 16 x NAND3 + |-+---------------->    | BL/BLB x16      | RBL
  | driver       |                  +----v-------+  +------v---------+
  +--------------+                  | sense amps |<-| replica buffer |
                                    | output     |  +------+---------+
                                    | latches    |   SAE   |
                                    +----+-------+  +------v-------+
                                         v          | error gate   |--> flag
                                     dout[15:0]     +--------------+
```

## Results

The array core is drawn, and every transistor bench simulates its C-only extraction, with the periphery from its schematic. The column tile bench simulates the extracted column 15 and replica column tiles, with the rest of the array as loads and the couplings that only the assembled array has as named capacitors.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt, errors | 0 | 0 | tt | extracted array | met |
| function, errors | 0 | 0 | every corner | extracted array | met |
| access | at most 4.5 ns | 2.288 ns | ss_cold | extracted array | met |
| split | at least 100 mV | 729.7 mV | fs_cold | extracted array | met |
| split_extracted (alsrep_array) | at least 100 mV | 734.9 mV | fs_cold, row 8 of column 15 | extracted array, schematic periphery | met, pending because the periphery is not drawn |
| split_mismatch, 50 samples | at least 100 mV | 611.8 mV | ss_cold, sample 45 | extracted column tiles, schematic periphery | met |
| offset_sigma, 50 samples | at most 15 mV | 9.83 mV | tt, both inputs symmetric about vdd - 0.1 V | schematic | met |
| read_snm | at least 140 mV | 285.9 mV | sf_hot | schematic bitcell | met |
| wl_en_blocks, cells flipped | 0 | 0 | every corner | extracted array | met |
| wl_en_enabled_write, bits written | at least 16 | 16 | every corner | extracted array | met |
| wl_en_no_wordline, wordlines raised | 0 | 0 | every corner, every row blocked | extracted array | met |
| flag_on_miss, unflagged misses | 0 | 0 | every corner | extracted array | met |
| flag_misses_seen | at least 1 | 4 to 7 | ff_hot has 4 | extracted array | met |
| flag_calibrated, false flags | 0 | 0 | every corner | extracted array | met |
| read_energy | at most 7 pJ | 5.709 pJ | tt | extracted array | met |
| model_agreement | at most 15% | 2.33% | fs_cold | model against extracted array | met |
| logic_bench, failures | 0 | 0 | six cases | RTL around the model in Icarus | met |
| logic_reset, unknown output bits | 0 | 0 | | RTL in Icarus | met |
| logic_setup_slack | at least 0 ns | 1.273 ns | slow corner | routed logic, flow bench | met |
| logic_hold_slack | at least 0 ns | 0.267 ns | fast corner | routed logic, flow bench | met |
| logic_route, violations | 0 | 0 | | routed logic, flow bench | met |
| speed_200, errors (stretch) | 0 | 0 | tt, 5 ns period | extracted array | met |
| area (alsrep_array, stretch) | at most 2,560 um2 | 3,224 um2 | | layout | not met |
| leakage (stretch) | at most 2 nA per bit | 30.72 nA per bit (array 0.095) | ff_hot | extracted array | not met |

Every figure comes from `signoff run` of both configurations in the `.ci/run` of commit 9a740f7 in a clean clone (2026-12-25), which ended with SIGNOFF OPEN for both. Every binding row of `signoff/alsrep.toml` passed. The open items are split_extracted, whose bench holds periphery that is not drawn yet, and the listed miss of `pulldown_narrow` against read_snm. The planted faults `wlen_short`, `sa_pair_minimum` and `guard_missing` were caught in the macro configuration, and `short_pitch` (drc) and `pulldown_narrow_lvs` (lvs) in the array configuration. The calibration settles at code 6 (seven replica cells) at every corner, on the transistors and on the model. The bitline split stays far above 100 mV because SAE follows the wordline by about 0.3 ns, set by the replica buffer, while a 16-cell bitline discharges fully in that time (`doc/design_notes.rst`). The macro and whole-array figures are listed by `signoff` as schematic, because the periphery of their benches is simulated from its schematic.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints. `doc/read_tt.png` shows one read at tt (`make plot`).

## Use

```
make          # builds the co-simulation images and runs the macro bench at tt
make check    # what CI runs: the measurement tests, then both sign-off configurations side by side
```

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog, Magic, Netgen, the OpenROAD flow scripts in `$FLOW_HOME` and the sky130 PDK under `$PDK_ROOT`, and the Python packages numpy, pytest and spicelib 1.6.4. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list. `make reset`, `make logic` and `make macro` run one bench each. The longer runs are make targets listed in `doc/recorded_runs.rst`, with their results.

## Sign-off time

The clean-clone `.ci/run` of commit 9a740f7 took 108.6 minutes on the 8 cores of its machine (a first-generation AMD EPYC under KVM). Its ngspice runs, each counted by its own elapsed time, and the model bench's own log add up to 497.9 CPU minutes, and the flow took about 3 minutes more. That is over the 250 CPU minutes and 40 minutes of the plan and the 30 minutes that the specification aims at, so `cpu_budget` stays in `signoff/pending`. A macro run took 33.5 to 37.3 minutes there beside the other runs, against 23.6 on average on the machine of the CI run of commit b641ce8, where the same runs took 286 CPU minutes and 83 minutes of CI. The wall time follows the order of the locked rows: the five macro runs end at 38 minutes, the tile samples, wlen, flag and model benches at 69, the 200 MHz run of speed_200, queued after every other row, runs from 65 to 93 minutes, alone for most of it, and the faults check ends at 109 minutes, held by the five wlen runs of `wlen_short` one after another. The project depends on CI keeping its 8 cores: a CI machine with 2 cores would need over 120 minutes (about 250 on that machine). `doc/recorded_runs.rst` has the history of these figures.

| Bench | Runs | Cycles a run | CPU minutes |
|---|---|---|---|
| macro, five corners | 5 | 72 | 181.3 |
| macro at 200 MHz (speed_200), tt | 1 | 72 | 27.9 |
| column tile, ss_cold | 50 | 3 transients of 1.4 to 1.7 | 108.9 |
| whole-array column (array configuration) | 5 | 6 | 56.2 |
| flag | 5 | 22 | 53.5 |
| wlen | 5 | 19 | 20.1 |
| offset, tt | 50 | 14 transients of 2 ns | 6.0 |
| snm | 5 | DC | under 0.1 |
| leak, ff_hot | 1 | 2 | 1.9 |
| fault wlen_short (wlen) | 5 | 19 | 15.3 |
| fault sa_pair_minimum (offset) | 50 | 14 transients of 2 ns | 4.5 |
| fault pulldown_narrow (snm) | 5 | DC | 0.1 |
| model, block decks and its own reads (user and system time of its log) | 5 | | 22.2 |
| flow (OpenROAD; its log gives no CPU time, so this is the wall time of its run folder) | 1 | | about 3 |
| total | | | about 501 |

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block. `alsrep_array.spice` and its tiles are typed by `spice/make_array.py`. |
| rtl/ | The calibration controller. |
| model/ | The real-number model, its testbench, its characterisation decks and the typical parameters. |
| benches/ | ngspice decks, their SystemVerilog drivers, the reset and logic testbenches with the model parameters of the logic bench's dies, and `make_preset.py`, which types the presets. |
| alsrep/ | Measurement code that the benches call after each run, and the commands of the reset, logic and model benches. |
| tests/ | pytest tests of the measurement code, the reset test, the logic bench and the model, with their inputs in tests/cases/ and the reset test's planted bug in tests/faults/. |
| layout/ | The Magic script of the array core and its tiles. |
| faults/ | The planted faults, as patches. |
| flow/ | The OpenROAD configuration, SDC, report script and run script of the calibration logic. |
| signoff/ | The locked limits, the two configurations and the pending list. |
| doc/ | Datasheet, benches, design review, design notes, recorded runs, the model's description and the plots. |
