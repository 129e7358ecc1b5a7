# alsrep

alsrep is a 16-word by 16-bit single-port SRAM hard macro on sky130 for the register file of a small in-order core. A read starts on the rising clock edge and must deliver data within 4.5 ns at 100 MHz at every corner. Sense enable (SAE) is timed by a replica bitline whose strength is set by a 3-bit code, and a calibration controller picks that code at reset. An error-window gate raises `flag` when SAE has not fired by the falling edge that closes a read, and the active-high `wl_en` pin blocks every wordline so that the system can cancel a write.

The analog core is SPICE on `sky130_fd_pr__nfet_01v8` and `pfet_01v8`, one subcircuit a block, with the array typed by a script. The calibration controller is synthesisable SystemVerilog (`rtl/alsrep_cal.sv`).

## Interface timing

| Signal | Rule |
|---|---|
| addr, we, din | Set up before the rising edge and held 0.3 ns after it. The controller launches them on the rising edge. |
| wl_en at the macro pin | Taken with the request. The controller passes it to the core on the falling edge, so it acts from the next access. |
| wl_en at the core | Gates every wordline together with its latched copy, so it may change only while clk is low and must stay high through an enabled access. |
| clk low phase | Long enough for the wordlines to fall, the latches to open and precharge to finish. Every bench runs 5 ns. At ss_cold a 1.2 ns low phase is too short and the next request is lost (flag bench). |
| dout | Changes only in the high phase of a read, after SAE. |
| flag | Set at the falling edge of a read whose SAE has not risen by that edge less the gate's guard, and held to the next falling edge. |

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

No block is drawn yet, so every row is judged on the schematic.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, errors | 0 | 0 | tt, both patterns | met |
| function, errors | 0 | 0 | every corner, both patterns | met |
| access | at most 4.5 ns | 2.110 ns | ss_cold | met |
| split | at least 100 mV | 1230 mV | fs_cold | met |
| split_mismatch, 50 samples | at least 100 mV | 1095 mV | ss_cold, sample 43 | met |
| offset_sigma, 50 samples | at most 15 mV | 9.80 mV | tt | met |
| read_snm | at least 140 mV | 285.9 mV | sf_hot | met |
| wl_en_blocks, cells flipped | 0 | 0 | every corner | met |
| wl_en_enabled_write, bits written | at least 16 | 16 | every corner | met |
| wl_en_no_wordline, wordlines raised | 0 | 0 | every corner (`signoff sim`, not yet in CI) | met |
| flag_on_miss, unflagged misses | 0 | 0 | every corner | met |
| flag_misses_seen | at least 1 | 3 to 7 | ff_hot has 3 | met |
| flag_calibrated, false flags | 0 | 0 | every corner | met |
| read_energy | at most 7 pJ | 7.128 pJ | tt, pattern 1 | not met, pending |
| model_agreement, logic rows | | | | not built, pending |
| speed_200 (stretch), errors | 0 | 0 | tt, 200 MHz | met |
| leakage (stretch) | at most 2 nA per bit | 34.4 nA per bit (array 0.073) | ff_hot | not met |

The figures come from `signoff run signoff/alsrep.toml` in the `.ci/run` of commit f2d4a80 in a clean clone (2026-12-24). Later commits change only documents and the wording of the pending list, except that the leak bench now presets the cells of its stand-alone array, and its figures come from `signoff sim signoff/alsrep.toml leak --corner ff_hot` of that commit. The calibration settles at code 6 (seven replica cells) at every corner. The bitline split is far above the 160 mV target because SAE follows the wordline by about 0.3 ns at tt, set by the replica buffer, while a 16-cell bitline discharges fully in that time (`doc/design_notes.rst`). The replica wordline leads the addressed row by 13 to 21 ps (`dt_wl_ps` of the macro bench, same run), against the 10 ps intent. `doc/read_tt.png` shows one read at tt (`make plot`).

Rows not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

```
make          # builds the co-simulation images and runs the macro bench at tt
make check    # what CI runs: the measurement tests, then signoff run signoff/alsrep.toml
```

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice, Icarus Verilog and the sky130 PDK under `$PDK_ROOT`. Only a final line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

CI takes 39 minutes on 8 cores (2,340 s for the whole of `.ci/run` of commit f2d4a80, with seven simulations at a time because each core run holds about 2.7 GB). The simulations add up to 253 CPU minutes: the macro bench 157, the column bench 49, the flag bench 35, the wlen bench 8 and the rest 4. On 2 cores this is estimated at about 2 hours 10 minutes. xtrtol 2 in the macro bench saves about a fifth of its iterations but moves the split at ss_cold by 1.35%, so it was not kept (`doc/recorded_runs.rst`). The planted fault `wlen_short` adds five wlen runs, so the whole sign-off is estimated at 260 CPU minutes, by bench in `doc/recorded_runs.rst`, and it has not been rerun. That is over the 180 CPU minutes allowed, so the CPU budget is on the pending list.

Longer runs are make targets whose results are kept in `doc/recorded_runs.rst`: `make pilot`, `make replica_start`, `make column_against_macro` and `make code_sweep`, which reads at each replica code at ss_cold and ff_hot.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | One subcircuit a block. `alsrep_array.spice` and its tiles are typed by `spice/make_array.py`. |
| rtl/ | The calibration controller. |
| benches/ | ngspice decks, their SystemVerilog drivers and `make_preset.py`, which types the presets. |
| alsrep/ | Measurement code that the benches call after each run. |
| tests/ | pytest tests of the measurement code, with their inputs in tests/cases/. |
| signoff/ | The locked limits, the configuration and the pending list. |
| doc/ | Design review, design notes and recorded runs. |
