# gantry-delay

gantry-delay is a trimmed, current-controlled Schmitt-trigger delay cell for the delay line of a clock-generation DLL on IHP SG13G2. Mirrored copies of the control current I_ch charge and discharge a MIM ramp capacitor, and a PMOS-input comparator compares the ramp with one of two taps of an rppd divider fed by a copy of I_hy. A Muller C-element of IN and the comparator output holds the cell's state q, which selects the tap and gates the ramp currents, so the ramp runs from one tap to the other on each input edge. Trimmed, the cell gives 40 ns at 1 uA, from 1.14 V to 1.26 V and -30 C to 125 C. It uses sg13_lv MOS devices, cap_cmim and rppd only, and is designed at transistor level in hand-written SPICE.

```
  ICH ->[ramp_bias: M0]--nb--+--[trim_dac A]--> XMR --> P0 (pb) --[Pc]-- pc
                             |                                          |
  TRIM[3:0] -----------------+--[trim_dac B]-- dn ---------+            |
                                                            |            |
  IN -------------+----------------------> [steer] <--------+------------+
                  |             charge / discharge, q, von_n, von_p
                  |                          |
                  |                ramp o----+----[ramp_cap]
                  |                     |
  IHY ->[ramp_bias: H0, HP0]--pbh--[divider]--vh, vl--> tap select (q) --> ref
                  |                     |                                  |
                  |                     +--(+)[comparator](-)--------------+
                  |                                 | cmp
                  +---------------> C-element in steer ---- q ----[out_buffer]--> OUT
```

The delay is C_r times the tap difference over k I_ch, plus the comparator and gating delay, where k = (18 + code) / 22 is set by the trim pins. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

Figures from the schematic with estimated wire loads, made by the CI run of `signoff run signoff/gantry_delay.toml` on commit 615b4f3 (run 615b4f3). No layout exists yet, so no figure is from an extracted netlist. The datasheet gives every corner.

| Figure | Limit | typical | worst corner | Status |
|---|---|---|---|---|
| Trimmed delay at 1 uA, 1.2 V, 27 C | 37.6 ns to 42.4 ns | 40.45 ns at code 7 | 38.20 ns (fast_hot, code 4) | met |
| Delay at 20 uA | at most 4 ns | 5.02 ns | 6.02 ns (slow_cold) | unmet |
| Delay at 100 nA | at least 200 ns | 308.9 ns | 290.4 ns (fast_hot) | met |
| Delay monotonic in I_ch | yes | yes | yes at every corner | met |
| Rise-to-fall error at 1 uA, 30 samples | within 3 % | -5.7 % mean, 7.0 % sigma | -26.7 % at mean minus 3 sigma | unmet |
| Estimated rms jitter at 1 uA | at most 250 ps | 156.7 ps | 160.7 ps (fast_hot) | met |
| Supply current, 20 uA, 10 MHz | at most 150 uA | 145.5 uA | typical only | met |
| Function from a supply ramp | every edge | yes | yes at every corner | met |
| Model agreement | within 5 % | not built | | open |

The jitter figure is an estimate from .noise of the ramp sources, the divider and the comparator at both trip points. The project adds its own rows for the design review: a hold of 200 us each way (met at typical) and the divided mode at 100 nA with a 10 MHz input (unmet at typical).

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines, together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. The current verdict is `SIGNOFF OPEN`: every item that fails is listed with its reason in [signoff/pending](signoff/pending), which CI prints.

On a fresh machine of this kind, from the repository's root:

| Job | Command |
|---|---|
| Main job, the sign-off run | `python3 -m pip install -r requirements.txt && make signoff` |
| Tests: generated netlists, pytest, then the sign-off run | `python3 -m pip install -r requirements.txt && make test` |

CI runs `bash .ci/run`, which installs what it uses and runs `make test`. It passes on `SIGNOFF OPEN` or `SIGNOFF PASS` and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. On 8 cores the whole of `.ci/run` took 9 min 40 s in run 615b4f3.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | one block a file: `ramp_bias`, `trim_dac` (typed out by `scripts/gen_trim_dac.py`), `ramp_mirror`, `steer`, `comparator`, `divider`, `ramp_cap`, `out_buffer`, and the levels `core` and `gantry_delay`, which only instantiate and carry the estimated wire loads |
| `benches/` | deck benches (`function`, `hold`, `divide`) with their post scripts, and command benches (`trim`, `sweep`, `mismatch`, `jitter`, `supply`) |
| `gantry/` | running ngspice, edge and delay measurement, the production trim procedure, the jitter integration, edge counting |
| `signoff/` | the locked limits (copied unchanged), the configuration and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted fault in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots (`make plots` redraws the plots from a sign-off run) |

The planted fault swaps the gate drives of the discharge steering pair, and the row `function_typical` catches it.
