# test sheet

From the test run.

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.71 | 125 | high |
| ff | ff | 1.89 | -40 | low |

Cold start: 8.4 µs at tt, 8.41 µs at ss and 8.39 µs at ff (model + extracted ring, `model` bench).

| Row | Figure | tt | ss | ff | Limit | Status | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| range_high | `ring.cover_high_ghz` | 1.651 | 1.269 | 2.27 | ≥ 1.2 GHz | met | schematic + extracted ring | `ring` |
| cold_start | `model.lock_us` | 8.4 | 8.41 | 8.39 | ≤ 10 us | met | model + extracted ring | `model` |
| lock_typical | `lock_int.freq_error_ppm` | 0.0412 | (tt only) | (tt only) | ≤ 100 ppm | met | transistor loop run + extracted ring | `lock_int` |
| lock_corners | `lock_int.freq_error_ppm` | 0.0412 | 0.09 | 0.37 | ≤ 100 ppm | met | transistor loop run + extracted ring | `lock_int` |
| power | `power.total_mw` | 12.24 | (tt only) | (tt only) | ≤ 18 mW | met | transistor loop run + extracted ring | `power` |
| combiner_matching | `combiner.weight_error_pct` | 1.25 (worst of 3) | (tt only) | (tt only) | ≤ 5 % (3 samples) | met on the schematic | schematic | `combiner` |
| plate_low | `ring.plate_low_v` | 0.285 (worst of 2) | 0.233 | 0.246 | ≥ 0 V (2 samples) | met | schematic + extracted ring | `ring` |
| logic_route | `flow.route_violations` | 0 | (tt only) | (tt only) | ≤ 0 count | **missed** | routed logic | `flow` |

| Row | Figure | tt | ss | ff | Limit | Status | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| jitter_stretch | `model.jitter_ps` | 9.13 | (tt only) | (tt only) | ≤ 10 ps | stretch, met | model + extracted ring | `model` |

| Block | Supply | Power (mW) | Share (%) |
|---|---|---|---|
| ring | vdda | 6.900 | 56.4 |
| dline | vddd | 2.000 | 16.3 |
| outbuf | vddd | 1.200 | 9.8 |
| mmd | vddd | 1.100 | 9.0 |
| xorcomb | vddd | 0.500 | 4.1 |
| bias | vdda | 0.300 | 2.5 |
| nonov | vddd | 0.100 | 0.8 |
| vcocnt | vddd | 0.050 | 0.4 |
| rccal | vddd | 0.050 | 0.4 |
| refdcc | vddd | 0.023 | 0.2 |
| mssf | vddd | 0.020 | 0.2 |
| all on vdda | vdda | 7.200 | 58.8 |
| all on vddd | vddd | 5.043 | 41.2 |
| supply pins (total_mw) | vdda and vddd | 12.243 | 100.0 |

From the `power_blocks` bench at tt (transistor loop run + extracted ring) in the test run.

| Block | Area (µm²) | Standard cells | Source |
|---|---|---|---|
| ring (drawn) | 16447 | full custom | drawn layout, the ring's own sign-off (verdict PASS) |
| synth_ctrl (routed) | 41234 | 5120 | routed logic, `flow` bench |

From the test run.
