# gantry-delay

gantry-delay is a trimmed, current-controlled Schmitt-trigger delay cell for the delay line of a clock-generation DLL on IHP SG13G2. Copies of the control current I_ch charge and discharge a MIM ramp capacitor, and a PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy. A Muller C-element of IN and the comparator output holds the cell's state q, which selects the tap, and the comparator output stops the ramp directly, so the ramp runs from one tap to the other on each input edge. Trimmed, the cell gives 40 ns at 1 uA, from 1.14 V to 1.26 V and -30 C to 125 C. It uses sg13_lv MOS devices, cap_cmim and rppd only, and is designed at transistor level in hand-written SPICE. The cell has no synthesised logic: the trim code comes from pins, and the C-element and the enables are transistor-level.

```
  ICH (drawn out) ->[PR]--ICH--+--[trim_dac A]--> pc --[XPR/XPD]--------------+
                               |                                              |
  TRIM[3:0] -------------------+--[trim_dac B]--> db --[XMR, XMN]--> N0       |
                                                            | nn               |
                                                            +--[Nc]--> dn --[XNR/XND]
                                                                              |
  IN ----------+--> [C-element, enables] --> pair drivers (von_p, von_n) ---> ramp --[ramp_cap]
               |            ^   ^                                              |
  IHY (drawn out) ->[HP0]--pbh--[divider: vt, vh, vl, vd]--> tap select (q) --(-)[comparator](+)--+
               |            |   +------------------ cmp, cmpb -----------------+
               +------------+--- q ---[out_buffer]--> OUT
```

The delay is C_r times the tap difference over k I_ch, plus the comparator, gating and buffer delay, where k = (18 + code) / 22 is set by the trim pins. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Figures from the CI run of `make test` on commit 0e1d0b5 in a clean clone (run 0e1d0b5). The whole-cell rows simulate the core's capacitance extraction, reduced by `scripts/reduce_extracted.py`, with `ramp_bias` and `out_buffer` on their schematics; the datasheet gives every corner, the design review's own rows and which of them simulate single blocks on their schematics.

| Figure | Limit | typical | worst corner | Source | Status |
|---|---|---|---|---|---|
| Trimmed delay at 1 uA, 1.2 V, 27 C | 37.6 ns to 42.4 ns | 40.54 ns at code 7 | 39.52 ns to 41.33 ns over the corners | extracted | met |
| Delay at 20 uA | at most 4 ns | 5.66 ns | 7.27 ns (slow_cold) | extracted | unmet |
| Delay at 100 nA | at least 200 ns | 304.0 ns | 289.4 ns (slow_hot) | extracted | met |
| Delay monotonic in I_ch | yes | yes | yes at every corner | extracted | met |
| Rise-to-fall error at 1 uA, 30 samples | within 3 % | mean -0.04 %, sigma 1.59 % | -4.82 % to +4.74 % as mean and 3 sigma | extracted | unmet |
| Estimated rms jitter at 1 uA | at most 250 ps | 160.2 ps | 222.2 ps (fast_hot) | extracted | met |
| Supply current, 20 uA, 10 MHz | at most 150 uA | 118.6 uA | typical only | extracted | met |
| Function from a supply ramp | every edge | yes | yes at every corner | extracted | met |
| Model agreement | within 5 % | not built | | | open |
| Core area | | 52,364 um2 (277.0 um by 189.0 um) | | layout | |

The jitter figure is an estimate from .noise of the ramp sources, the divider and the comparator at both trips. The 300-sample mismatch record made outside CI (`make mismatch-300` on the sources of commit 0e1d0b5, extracted core; figures in the design notes) gives a rise-to-fall sigma of 2.65 % and mean and 3 sigma from -7.66 % to +8.26 %, wider than the 30 samples of the row. The drawn core's own configuration passed in the same run: DRC, LVS, extraction, its bench at every corner and both planted faults.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines, together with ngspice 45, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN` for the cell, whose every failing item is listed with its reason in [signoff/pending](signoff/pending), which CI prints, and `SIGNOFF PASS` for the drawn core's own configuration.

On a fresh machine of this kind, from the repository's root:

| Job | Command |
|---|---|
| Main job, the drawn core and the sign-off runs | `python3 -m pip install -r requirements.txt && make signoff` |
| Tests: generated netlists, pytest, the drawn core, then the sign-off runs | `python3 -m pip install -r requirements.txt && make test` |

CI runs `bash .ci/run`, which installs what it uses and runs `make test`. It passes when both sign-off runs end on `SIGNOFF OPEN` or `SIGNOFF PASS`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. On 8 cores the whole of `.ci/run` took about 24 minutes (1,433 s) in run 0e1d0b5.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one block a file: `ramp_bias`, `trim_dac` (typed out by `scripts/gen_trim_dac.py`), `ramp_mirror`, `steer`, `comparator`, `divider`, `ramp_cap`, `out_buffer`, and the levels `core` and `gantry_delay`, which only instantiate (`gantry_delay` carries the estimated wire loads outside the drawn core) |
| `benches/` | deck benches (`function`, `hold`, `hold_forced`, `first_edge`, `divide`, and `core` for the drawn core alone) with their post scripts, command benches (`trim`, `sweep`, `mismatch`, `jitter`, `supply`, `edges`, `comparator`, `dc`), and the benches of the records outside CI (`line`, `settle`) |
| `records/` | the configuration of the records outside CI: the crossing corners and the line and settling benches (`make records`, or `make mismatch-300`, `make line`, `make crossings` and `make settle` one at a time; results in the design notes) |
| `gantry/` | running ngspice, edge, delay and ramp measurement, DC figures, the production trim procedure, the jitter integration, edge counting |
| `scripts/` | the DAC netlist generator, the datasheet plots, the drawing of the core with the kit's PCells (`draw_core.py`), the measurement of the kit's rules LU.b and wide-metal spacing on a GDS (`rule_check.py`), the reduction of the core's extraction for the transient benches (`reduce_extracted.py`) and the layout plot (`plot_layout.py`) |
| `signoff/` | the locked limits (copied unchanged), the cell's configuration, the drawn core's configuration and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots (`make plots` redraws the plots from a sign-off run) |

`make test` draws the core (`make gds`), measures LU.b and the wide-metal spacing on it (`make layout`), extracts it and reduces the extraction (`make extracted`), and then runs the sign-off command on the drawn core's configuration and on the cell's at the same time. The core's configuration holds DRC, LVS, extraction, area, a bench of the core alone and the two planted faults: a via left out of the von_p route in the drawing, and swapped gate drives of the discharge steering pair in the switch stage's schematic, both caught by LVS.
