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

RESULTS

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN`: every item that fails is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

On a fresh machine of this kind, from the repository's root:

| Job | Command |
|---|---|
| Main job, the sign-off run | `python3 -m pip install -r requirements.txt && make signoff` |
| Tests: generated netlists, pytest, then the sign-off run | `python3 -m pip install -r requirements.txt && make test` |

CI runs `bash .ci/run`, which installs what it uses and runs `make test`. It passes on `SIGNOFF OPEN` or `SIGNOFF PASS` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. CI_TIME

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one block a file: `ramp_bias`, `trim_dac` (typed out by `scripts/gen_trim_dac.py`), `ramp_mirror`, `steer`, `comparator`, `divider`, `ramp_cap`, `out_buffer`, and the levels `core` and `gantry_delay`, which only instantiate and carry the estimated wire loads |
| `benches/` | deck benches (`function`, `hold`, `divide`) with their post scripts, and command benches (`trim`, `sweep`, `mismatch`, `jitter`, `supply`, `edges`, `comparator`, `dc`) |
| `gantry/` | running ngspice, edge, delay and ramp measurement, DC figures, the production trim procedure, the jitter integration, edge counting |
| `scripts/` | the DAC netlist generator, the datasheet plots, the drawing of the core's blocks with the kit's PCells (`draw_core.py`) and the measurement of the kit's rules LU.b and wide-metal spacing on a GDS (`rule_check.py`) |
| `signoff/` | the locked limits (copied unchanged), the configuration and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots (`make plots` redraws the plots from a sign-off run) |

The planted fault swaps the gate drives of the discharge steering pair, and the row `function_typical` catches it. `make layout` draws the core's blocks into `build/layout/core.gds` and runs the rule measurement on it; it is not part of CI, because the core is not assembled yet.
