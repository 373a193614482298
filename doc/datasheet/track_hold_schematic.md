<!-- written by make datasheet (CACE 2.13.0) from cace/track_hold.yaml -->

# CACE Summary for track_hold

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| mean - 3 sigma and mean + 3 sigma | ngspice              | residual_3sigma      |           -2 mV |  -0.007 mV |            ​ |          ​ |         2 mV |   0.303 mV |   Pass ✅    |
| residual offset      | ngspice              | residual             |           -2 mV |   0.119 mV |            ​ |          ​ |         2 mV |   0.270 mV |   Pass ✅    |
| crossover            | ngspice              | unity_gain           |          20 MHz | 21.882 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| phase margin         | ngspice              | phase_margin         |          55 deg | 74.329 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| SFDR                 | ngspice              | sfdr                 |           60 dB |  63.281 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| supply current       | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       500 uA | 469.538 uA |   Pass ✅    |
| wake-up time         | ngspice              | wake                 |               ​ |          ​ |            ​ |          ​ |         5 us |   2.500 us |   Pass ✅    |
| loop gain at 1 Hz    | ngspice              | dc_gain              |           70 dB |  84.343 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| power-down current   | ngspice              | powerdown            |               ​ |          ​ |            ​ |          ​ |        50 nA |   4.404 nA |   Pass ✅    |
| input noise, 1 kHz to 500 kHz | ngspice              | noise                |               ​ |          ​ |            ​ |          ​ |          any |  90.396 uV |   Pass ✅    |
| area                 | magic_area           | area                 |               ​ |          ​ |            ​ |          ​ |    50000 um2 |          ​ |   Skip 🟧    |


## Plots

## offset_histogram

![offset_histogram](./track_hold/schematic/offset_histogram.png)

## loop_gain

![loop_gain](./track_hold/schematic/loop_gain.png)

## loop_phase

![loop_phase](./track_hold/schematic/loop_phase.png)

## held_spectrum

![held_spectrum](./track_hold/schematic/held_spectrum.png)
