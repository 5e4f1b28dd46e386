# Timed paths against direct runs

Written by `oltherm check paths` at commit ff9817f on 2026-12-20. Each corner's mapped netlist was timed by OpenSTA from its SPEF and, in a fresh run, from the SDF that the first run wrote. It was also run once at transistor level in a fresh `ngspice -b` with the same wires. An error is OpenSTA's arrival against the direct one, both from the clock port's crossing. A path end may be off by at most 10 %. The kit gives no temperature coefficient for its metals, so the wires are the same at every corner.

### Worst path end

| corner | report | path | OpenSTA (ns) | direct (ns) | error (%) |
|---|---|---|---|---|---|
| tt_1p20V_125C | SPEF | gated, fall data | 0.3453 | 0.3390 | +1.86 |
| tt_1p20V_125C | SDF | gated, fall data | 0.3453 | 0.3390 | +1.86 |
| tt_1p20V_25C | SPEF | gated, fall data | 0.3336 | 0.3300 | +1.08 |
| tt_1p20V_25C | SDF | gated, fall data | 0.3336 | 0.3300 | +1.08 |
| tt_1p20V_25C_pex | SPEF | launch, fall data | 0.6406 | 0.6328 | +1.24 |
| tt_1p20V_25C_pex | SDF | launch, fall data | 0.6406 | 0.6328 | +1.24 |
| tt_1p20V_m40C | SPEF | gated, fall data | 0.3330 | 0.3284 | +1.41 |
| tt_1p20V_m40C | SDF | gated, fall data | 0.3330 | 0.3284 | +1.41 |
| tt_1p50V_125C | SPEF | gated, fall data | 0.2453 | 0.2411 | +1.75 |
| tt_1p50V_125C | SDF | gated, fall data | 0.2453 | 0.2411 | +1.75 |
| tt_1p50V_25C | SPEF | gated, fall data | 0.2273 | 0.2243 | +1.32 |
| tt_1p50V_25C | SDF | gated, fall data | 0.2273 | 0.2243 | +1.32 |
| tt_1p50V_25C_pex | SPEF | gated, fall data | 0.2217 | 0.2186 | +1.40 |
| tt_1p50V_25C_pex | SDF | gated, fall data | 0.2217 | 0.2186 | +1.40 |
| tt_1p50V_m40C | SPEF | gated, fall data | 0.2198 | 0.2161 | +1.71 |
| tt_1p50V_m40C | SDF | gated, fall data | 0.2198 | 0.2161 | +1.72 |
| tt_ztc_125C | SPEF | gated, fall data | 0.3665 | 0.3596 | +1.92 |
| tt_ztc_125C | SDF | gated, fall data | 0.3665 | 0.3596 | +1.92 |
| tt_ztc_25C | SPEF | launch, fall data | 0.6685 | 0.6614 | +1.07 |
| tt_ztc_25C | SDF | launch, fall data | 0.6685 | 0.6614 | +1.07 |

### Worst stage

| corner | report | stage | OpenSTA (ns) | direct (ns) | error (%) |
|---|---|---|---|---|---|
| tt_1p20V_125C | SPEF | launch, rise data: net launch_q (rise) | 0.0249 | 0.0258 | -3.41 |
| tt_1p20V_25C | SDF | launch, fall data: net launch_q (fall) | 0.0247 | 0.0255 | -3.48 |
| tt_1p20V_25C_pex | SPEF | gated, fall data: sg13g2_lgcp_1 CLK to GCLK (rise) | 0.0998 | 0.0964 | +3.54 |
| tt_1p20V_m40C | SPEF | launch, fall data: net launch_q (fall) | 0.0246 | 0.0255 | -3.41 |
| tt_1p50V_125C | SDF | launch, rise data: net launch_q (rise) | 0.0248 | 0.0262 | -5.47 |
| tt_1p50V_25C | SPEF | launch, fall data: net launch_q (fall) | 0.0242 | 0.0258 | -6.20 |
| tt_1p50V_25C_pex | SPEF | launch, fall data: net launch_q (fall) | 0.0241 | 0.0257 | -6.18 |
| tt_1p50V_m40C | SPEF | launch, fall data: net launch_q (fall) | 0.0242 | 0.0258 | -6.12 |
| tt_ztc_125C | SPEF | launch, rise data: net launch_q (rise) | 0.0250 | 0.0258 | -3.12 |
| tt_ztc_25C | SPEF | launch, fall data: net launch_q (fall) | 0.0247 | 0.0255 | -3.06 |

### Wire capacitance

| net | model (fF) | SPEF (fF) | OpenSTA (fF) | corners |
|---|---|---|---|---|
| launch_q | 93.020 | 93.020 | 93.020 | 10 |
| latch_q | 46.510 | 46.510 | 46.510 | 10 |
| gated_q | 46.510 | 46.510 | 46.510 | 10 |

