# alsrep

alsrep is a 16-word by 16-bit single-port SRAM hard macro on sky130 for the register file of a small in-order core. A read starts on the rising clock edge and must deliver data within 4.5 ns at 100 MHz at every corner. Sense enable (SAE) is timed by a replica bitline whose strength is set by a 3-bit code, and a calibration controller picks that code at reset. An error-window gate raises `flag` when SAE has not fired by the falling edge that closes a read, and the active-high `wl_en` pin blocks every wordline so that the system can cancel a write.

The analog core is SPICE on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`, one subcircuit a block, with the array typed by a script. The calibration controller is synthesisable SystemVerilog (`rtl/alsrep_cal.sv`). A real-number SystemVerilog model of the core (`model/alsrep_model.sv`, described in `doc/model.rst`) takes its parameters from block simulations at each corner.

The datasheet, `doc/datasheet.rst`, gives the pins, timing, operating range and every figure with the run that made it.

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

The array core is drawn, and every macro bench simulates its C-only extraction with the periphery from its schematic. The column tile bench keeps schematic tiles with the extraction's wire capacitance, and the snm and offset benches simulate their block's schematic.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt, errors | 0 | 0 | tt, both patterns | extracted array | met |
| function, errors | 0 | 0 | every corner, both patterns | extracted array | met |
| access | at most 4.5 ns | 2.341 ns | ss_cold, pattern 1 | extracted array | met |
| split | at least 100 mV | 717.9 mV | fs_cold, pattern 0 | extracted array | met |
| split_extracted (alsrep_array) | at least 100 mV | 783.6 mV | fs_cold | extracted array, schematic periphery | met, pending because the periphery is not drawn |
| split_mismatch, 50 samples | at least 100 mV | 741.3 mV | ss_cold, sample 45 | schematic tiles, extracted wires | met, pending (extracted_array) |
| offset_sigma, 50 samples | at most 15 mV | 9.85 mV | tt | schematic | met |
| read_snm | at least 140 mV | 285.9 mV | sf_hot | schematic bitcell | met |
| wl_en_blocks, cells flipped | 0 | 0 | every corner | extracted array | met |
| wl_en_enabled_write, bits written | at least 16 | 16 | every corner | extracted array | met |
| wl_en_no_wordline, wordlines raised | 0 | 0 | every corner | extracted array | met |
| flag_on_miss, unflagged misses | 0 | 0 | every corner | extracted array | met |
| flag_misses_seen | at least 1 | 3 to 5 | ff_hot has 3 | extracted array | met |
| flag_calibrated, false flags | 0 | 0 | every corner | extracted array | met |
| read_energy | at most 7 pJ | 5.770 pJ | tt, pattern 1 | extracted array | met |
| logic_reset, unknown output bits | 0 | 0 | tt | RTL in Icarus | met |
| logic_setup_slack | at least 0 ns | 1.429 ns | slow corner, core_dout to code[2] | routed logic, flow bench | met |
| logic_hold_slack | at least 0 ns | 0.266 ns | fast corner, fail to its output | routed logic, flow bench | met |
| logic_route, violations | 0 | 0 | | routed logic, flow bench | met |
| model_agreement | at most 15% | 2.98% | fs_cold | model against extracted array | met |
| logic_bench, failures | 0 | 0 | tt, six cases | RTL around the model in Icarus | met |
| area (alsrep_array, stretch) | at most 2,560 um2 | 3,224 um2 | | layout | not met |
| leakage (stretch) | at most 2 nA per bit | 30.69 nA per bit (array 0.096) | ff_hot | extracted array | not met |

Every figure comes from `signoff run` of both configurations in the `.ci/run` of commit 4f2b082 in a clean clone (2026-12-24), which ended with SIGNOFF OPEN for both: every row of `signoff/alsrep.toml` passed, and the open items are the planted fault `pulldown_narrow` and split_extracted, both in `signoff/pending`. The planted faults `wlen_short` (wl_en_no_wordline), `guard_missing` (logic_bench) and `short_pitch` (drc of alsrep_array) were caught. `pulldown_narrow`, both bitcell pull-downs typed at the access width, is not caught by read_snm and stays a listed miss (design review A4). The calibration settles at code 6 (seven replica cells) at every corner, on the transistors and on the model. The bitline split stays far above the 160 mV target because SAE follows the wordline by about 0.3 ns, set by the replica buffer, while a 16-cell bitline discharges fully in that time (`doc/design_notes.rst`). On the extracted array the replica wordline and the addressed row differ by 68.6 to 108.3 ps (`dt_wl_ps`, largest at ss_cold) against the 10 ps intent, because the replica wordline is short and its driver and load were scaled down for read energy (design review A2). `doc/read_tt.png` shows one read at tt (`make plot`).

The reset bench compiles `benches/reset_tb.sv` with `rtl/alsrep_cal.sv` in Icarus and runs four searches, in which a behavioural stand-in of the core returns the written word at codes up to 7, 4, 0 or none and its inverse above. Every input and register starts unknown, and the user requests stay unknown until ready. The figure counts the output bits of alsrep_cal that are x or z after rst_n falls with the clock stopped, before every clock edge of reset and of the 68 cycles after release, and at the end of the run, summed over the four searches. Every search leaves reset with code 7, and ready rises 6, 12, 20 and 20 clock edges after release (the last with fail). The planted test bug `tests/faults/code_reset.patch` drops the code register from the reset branch, and its pytest counts the three code bits in every search.

The logic bench compiles `benches/logic_tb.sv` with `rtl/alsrep_cal.sv` and the real-number model in Icarus, and runs six cases at a 10 ns clock on three dies given as parameter files. The first trial passes on the typical die, so the guard step leaves code 6. The one-cell die passes only at code 0, where the search ends without fail, and on the slow-wordline die no code passes, so fail rises with ready. On the typical die the testbench also raises the flag of one read whose data are right, flips one data bit of a read whose flag is low, and resets the controller in the middle of its search. In every case it checks each search access at the core pins, works out from the data and flag that the core returned which trial must end the search, and counts a failure for every mismatch in the final code, fail, the edge at which ready rises and the outputs after it. The planted fault `faults/guard_missing.patch` leaves out the guard step, which the bench catches (8 failures on a patched copy of commit 2560b70, and caught again in the CI run). The cases are in `doc/recorded_runs.rst`.

The model bench characterises the blocks at each corner, calibrates the model with the controller, and reads row 15 on the model and on the whole core with the extracted array at the model's code: the model's access is within 1.38% (ff_hot) to 2.98% (fs_cold) of the transistors'.

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Interface timing

| Signal | Rule |
|---|---|
| addr, we, din | Set up before the rising edge and held 0.3 ns after it. The controller launches them on the rising edge. |
| wl_en at the macro pin | Taken with the request. The controller passes it to the core on the falling edge, so it acts from the next access. |
| wl_en at the core | Gates every wordline together with its latched copy, so it may change only while clk is low and must stay high through an enabled access. |
| clk low phase | Long enough for the wordlines to fall, the latches to open and precharge to finish. Every bench runs 5 ns. At ss_cold a 1.2 ns low phase is too short and the next request is lost (flag bench). |
| dout | Changes only in the high phase of a read, after SAE. |
| flag | Set at the falling edge of a read whose SAE has not risen by that edge less the gate's guard, and held to the next falling edge. |

## Drawn array core

The array core is drawn by `layout/alsrep_array.tcl`, a Magic script that `make layout` runs into `build/layout/alsrep_array.gds`. The 6T cell is 5.21 by 1.41 um under the kit's ordinary logic rules, mirrored in row pairs that share their supply and bitline contacts, with the wordline on metal 1 and the bitlines and supplies on metal 2. Each column tile holds its precharge, substrate and well taps at both ends, and an edge cell above and below the sixteen rows. A dummy column stands on each side with its bitlines at vdd. The replica column uses the same cell, with eight cells on rwl0 to rwl7 and the rest tied. The load column beside it holds the two access-sized devices that load each replica wordline, whose driver is scaled down with them. Every edge and tied cell has its word line and q strapped to vss, so it holds 0 from power up.

| Figure | Value | Run |
|---|---|---|
| area, with replica, load and dummy columns and precharge | 3,224 um2 (stretch limit 2,560) | `signoff run signoff/alsrep_array.toml --only drc,lvs` on the merge of the read energy work |
| bitline wire, column 15 | 6.7 fF | extraction of commit f0f6a74 |
| replica bitline wire | 6.2 fF | same |
| row wordline wire | 27 fF | same |
| replica wordline wire | 7.7 fF with the 6.3 um loads, 3.6 fF with the 0.42 um loads of the present load column | same, and `signoff extract signoff/alsrep_array.toml alsrep_array` of commit 5188078 |
| bitline 15 and replica bitline in the array, wire and devices, small signal | 14.25 and 13.70 fF (rbl 3.9% lower) | `make bitline_cap` at tt, extraction of commit f0f6a74 |
| bitline 0 and replica bitline with what the core hangs on them (sense amplifier input, write or dummy driver, replica buffer) | 17.88 and 18.31 fF (rbl 2.4% higher) | `make bitline_load` at tt, extracted array and schematic periphery of commit bb2bb47 |

`doc/array_layout.png` shows the array (`make layout_plot`). Both configurations simulate the C-only extraction of the array in place of its schematic: the macro, flag, wlen and leak benches of `signoff/alsrep.toml`, and `benches/array_column.sp`, the whole core read in the critical column, which gives the `split_extracted` row of `signoff/alsrep_array.toml` at every corner. The snm bench keeps the bitcell schematic. The column tile bench, which gives `split_mismatch` over 50 samples at ss_cold, carries the extraction's wire capacitance on the schematic tiles, because a whole-array sample costs several CPU minutes (`doc/design_notes.rst`). The planted fault `short_pitch` shortens the cell pitch by one 5 nm grid step and is caught by drc.

## Calibration logic flow

`flow/run.sh` takes `rtl/alsrep_cal.sv` through the stock OpenROAD flow scripts in `$FLOW_HOME` on platform sky130hd, from synthesis (Yosys with read_slang) to detailed routing, on one core. `flow/config.mk` gives the flow two corners in one session, slow (`sky130_fd_sc_hd__ss_n40C_1v60`) and fast (`sky130_fd_sc_hd__ff_n40C_1v95`), with a setup and hold margin of 0.1 ns for its repairs. `flow/report.tcl` then extracts the routed wires with the platform's OpenRCX rules, times both corners against `flow/alsrep_cal.sdc`, and prints the worst setup and hold slack over both corners (recovery and removal included) and the number of violations in the detailed router's report. A missing report or a design with no timed path stops the script with an error. The `flow` bench of `signoff/alsrep.toml` runs the script in its own folder, and `make flow` runs it into `build/flow`.

The SDC sets a 10 ns clock and a 5% derate, early and late, on every cell and net. Inputs are driven by sky130_fd_sc_hd__buf_2 and outputs carry 10 fF, as in the macro benches. The macro core takes clk from the macro pin and not through the controller's clock tree, so every port delay counts from the clock at the port.

| Ports | Constraint | Source |
|---|---|---|
| rst_n, addr, we, din, wl_en | arrive 0.3 ns after the rising edge | the benches change every request 0.3 ns after the edge, right after the macro's hold time |
| core_addr, core_we, core_din, core_wl_en, code | set up 0.3 ns before the rising edge and held 0.3 ns after it | the input latches' setup and hold of under 0.3 ns (alsrep_input_latch in the architecture) |
| core_wl_en | held until the falling edge | wl_en at the core gates the wordlines unlatched, so it may change only while clk is low |
| ready, fail | as the core's request pins | the processor samples them as the core samples a request, since the macro has no pin timing of its own for them |
| core_dout, core_flag | arrive 0.2 ns after the falling edge | flag is set at the falling edge that ends a read, and dout changes only in the high phase of a read. The 0.2 ns is the d_cosim delay of the macro bench, which stands in for a clock-to-output that no routed design has shown yet. |

## Use

```
make          # builds the co-simulation images and runs the macro bench at tt
make check    # what CI runs: the measurement tests, then signoff run signoff/alsrep.toml
make reset    # the reset test of the calibration logic alone
make logic    # the calibration search around the model, the logic_bench row alone
```

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog and the sky130 PDK under `$PDK_ROOT`, and the Python packages numpy, pytest and spicelib 1.6.4, whose RawRead reads the raw files. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The `.ci/run` of commit 4f2b082 in a clean clone took 59 minutes on 8 cores (seven parallel runs, set by memory) for both configurations. Its simulations and flow add up to 275 CPU minutes, summed from the time that each ngspice run reports in its log (`Total elapsed time`), the model bench's own CPU log and the flow's logs:

| Bench | Runs | CPU minutes |
|---|---|---|
| macro | 12 | 144.5 |
| flag | 5 | 49.1 |
| column (tile, 50 samples) | 50 | 32.9 |
| column (whole extracted core, alsrep_array) | 5 | 17.9 |
| model (block decks, model and one core read) | 5 | 9.6 |
| wlen | 5 | 7.8 |
| faults (wlen_short at 5 corners, pulldown_narrow at 5, guard_missing) | 11 | 7.4 |
| offset | 50 | 2.6 |
| flow | 1 | 1.8 |
| leak | 1 | 0.9 |
| snm, reset, logic | 5, 1, 1 | under 0.2 |
| total | | 274.6 |

The `.ci/run` of commit 641f1cc, the last before this text, gave the same figures for every row and took 57 minutes on 8 cores and 270.5 CPU minutes (macro 145.4, flag 44.5, column tile 33.7, whole-array column 17.6, model 8.5, wlen 7.8, faults 7.3, offset 3.2, flow 1.6, leak 0.9). Either run is over the 180 CPU minutes allowed. By this count the sign-off would take about 140 minutes on a CI machine with 2 cores, over the 120 minutes of CI. Three recorded attempts did not bring it within the budget (`doc/recorded_runs.rst`): a 1 ns largest step and reltol 1.25e-3 in the macro bench (kept, 14% fewer iterations), then the Newton tolerances, the iteration limit, Gear integration and a looser truncation tolerance under the bridges on the extracted macro, and the flag bench at the macro bench's step. None of the last two attempts is kept, because each moved a macro figure by more than 1% (or 2 ps), or a flag count. The macro bench alone takes 145 CPU minutes: the 3,777 transistors of the extracted core are BSIM4 instances whose kit model has rbodymod 1, which makes 20,353 equations and 11.5 ms of device evaluation an iteration, and a run needs about 47,000 iterations over 11,000 points, which trtol 1 under the co-simulation bridges sets at every edge. The CPU budget therefore stays on the pending list as out of reach with its best figure. The column tile bench runs at trtol 1 with a 100 ps step and two parses a sample, and the wlen bench with a 500 ps step.

Longer runs are make targets whose results are kept in `doc/recorded_runs.rst`: `make pilot`, `make replica_start`, `make column_against_macro`, `make code_sweep`, which reads at each replica code at ss_cold and ff_hot, `make bitline_cap`, `make bitline_load`, `make energy_breakdown`, `make crossings`, which runs each block's shortest bench at the corner crossings of `benches/crossings.toml`, `make raw_compare`, which compares spicelib's reading of a sign-off run's raw files with a direct read of their data, `make model_corners`, `make model_calibration`, which runs the model's search alone at every corner, and `make model_sweep`, which reads the model alone at every code with the parameter files of `model/corners`. `make model_check` runs the model's own testbench in Icarus on the typical parameters of `model/typical.params`.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block. `alsrep_array.spice` and its tiles are typed by `spice/make_array.py`. |
| rtl/ | The calibration controller. |
| model/ | The real-number model, its testbench, its characterisation decks and the typical parameters. |
| benches/ | ngspice decks, their SystemVerilog drivers, the reset and logic testbenches with the model parameters of the logic bench's dies, and `make_preset.py`, which types the presets. |
| alsrep/ | Measurement code that the benches call after each run, and the commands of the reset, logic and model benches. |
| tests/ | pytest tests of the measurement code, the reset test, the logic bench and the model, with their inputs in tests/cases/ and the reset test's planted bug in tests/faults/. |
| layout/ | The Magic script of the array core. |
| faults/ | The planted faults, as patches. |
| flow/ | The OpenROAD configuration, SDC, report script and run script of the calibration logic. |
| signoff/ | The locked limits, the two configurations and the pending list. |
| doc/ | Design review, design notes, recorded runs and the model's description. |
