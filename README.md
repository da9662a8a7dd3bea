# gantry-delay

gantry-delay is a trimmed, current-controlled Schmitt-trigger delay cell for the delay line of a clock-generation DLL on IHP SG13G2. Copies of the control current I_ch charge and discharge a MIM ramp capacitor, and a PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy. A Muller C-element of IN and the comparator output holds the cell's state q, which selects the tap, and the comparator output stops the ramp directly, so the ramp runs from one tap to the other on each input edge. Trimmed at 1.2 V and 27 C, the cell gives 40 ns at 1 uA. It works from 1.14 V to 1.26 V and -30 C to 125 C. It uses sg13_lv MOS devices, cap_cmim and rppd only, and is designed at transistor level in hand-written SPICE. The cell has no synthesised logic: the trim code comes from pins, and the C-element and the enables are transistor-level.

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

Figures from `make test` on commit 4ad1bc7 in a clean clone (run 4ad1bc7), as in the datasheet's results table. The whole-cell rows simulate the drawn core's reduced extraction with `ramp_bias` and `out_buffer` on their schematics; the comparator and DC rows simulate what their benches state. The datasheet gives every row at every corner.

| Figure | Limit | typical | worst corner | Source | Status |
|---|---|---|---|---|---|
| Trimmed delay at 1 uA, 1.2 V, 27 C | 37.6 ns to 42.4 ns | 39.98 ns | 37.91 ns to 40.12 ns over the corners | extracted core | met |
| Delay at 20 uA | at most 4 ns | 4.96 ns | 5.93 ns (slow_hot) | extracted core | unmet |
| Delay at 100 nA | at least 200 ns | 333.7 ns | 289.4 ns (fast_hot) | extracted core | met |
| Delay monotonic in I_ch | yes | yes | yes at every corner | extracted core | met |
| Rise-to-fall error at 1 uA, 30 samples | within 3 % | mean +2.45 %, sigma 1.82 % | -3.01 % to +7.92 % as mean and 3 sigma | extracted core | unmet |
| Estimated rms jitter at 1 uA | at most 250 ps | 170.7 ps | 226.4 ps (fast_hot); no value at slow_cold | extracted core | open |
| Supply current, 20 uA, 10 MHz | at most 150 uA | 134.4 uA | typical only | extracted core | met |
| Function from a supply ramp | every edge | yes | yes at every corner | extracted core | met |
| Model agreement | within 5 % | not built | | | open |
| Core area | at most 60,000 um2 | 53,107 um2 (279.9 um by 189.8 um) | | layout | met |

The jitter figure is an estimate from .noise of the ramp sources, the divider and the comparator at both trips. The drawn core's own configuration passes DRC, LVS, the extraction check, its bench at every corner and its planted via fault in the same run, and misses its wiring rows (11.9 fF on a stop-path net against 3 fF, 53.9 fF on pc and 21.1 fF on dn against 10 fF, the figures of run ceed530 in its pending rows).

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines, together with ngspice 45, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN` for the cell and for the drawn core's own configuration: every failing item is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

On a fresh machine of this kind, from the repository's root:

| Job | Command |
|---|---|
| Main job, the drawn core and the sign-off runs | `python3 -m pip install -r requirements.txt && make signoff` |
| Tests: generated netlists, pytest, the drawn core, then the sign-off runs | `python3 -m pip install -r requirements.txt && make test` |

CI runs `bash .ci/run`, which installs what it uses and runs `make test`. It passes when both sign-off runs end on `SIGNOFF OPEN` or `SIGNOFF PASS`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. On 8 cores `make test` took about 58 minutes (3,459 s) in run ceed530, against the 30 minutes that CI aims at, most of it in the whole-cell benches on the extracted core (24,070 s of ngspice time in all, of which the function bench takes 6,541 s and up to 28 minutes at one corner; design notes, sign-off run too long after the mirror in columns).

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one block a file: `ramp_bias`, `trim_dac` (typed out by `scripts/gen_trim_dac.py`), `ramp_mirror`, `steer`, `comparator`, `divider`, `ramp_cap`, `out_buffer`, and the levels `core` and `gantry_delay`, which only instantiate (`gantry_delay` carries the estimated wire loads outside the drawn core, whose own wiring comes from its extraction) |
| `benches/` | deck benches (`function`, `hold`, `hold_forced`, `first_edge`, `divide`, and `core` for the drawn core alone) with their post scripts, command benches (`trim`, `sweep`, `mismatch`, `jitter`, `supply`, `edges`, `comparator`, `dc`), and the benches of the records outside CI (`line`, `settle`, `walk`) |
| `records/` | the configuration of the records outside CI: the crossing corners and the line and settling benches (`make records`, or `make mismatch-300`, `make line`, `make crossings`, `make settle` and `make walk` one at a time; results in the design notes) |
| `gantry/` | running ngspice, edge, delay and ramp measurement, DC figures, the production trim procedure, the jitter integration, edge counting |
| `scripts/` | the DAC netlist generator, the datasheet plots, the drawing of the core with the kit's PCells (`draw_core.py`), the measurement of the kit's rules LU.b and wide-metal spacing on a GDS (`rule_check.py`), the reduction of the core's extraction for the transient benches (`reduce_extracted.py`) and the layout plot (`plot_layout.py`) |
| `signoff/` | the locked limits (copied unchanged), the cell's configuration, the drawn core's configuration and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots (`make plots` redraws the plots from a sign-off run) |

`make test` draws the core (`make gds`), measures LU.b and the wide-metal spacing on it (`make layout`), extracts it and reduces the extraction (`make extracted`), and then runs the sign-off command on the drawn core's configuration and on the cell's at the same time. The core's configuration holds DRC, LVS, extraction, area, a bench of the core alone, the wiring bench and a planted fault, a via left out of the von_p route in the drawing. The cell's configuration simulates the reduced extraction of the core and holds the planted fault of an I_ch diode with half its units in `ramp_bias`, which the row trimmed_delay_1u catches.
