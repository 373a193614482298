<!-- written by make datasheet (CACE 2.13.0) from cace/track_hold.yaml -->

# CACE Summary for track_hold

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| mean - 3 sigma and mean + 3 sigma | ngspice              | residual_3sigma      |           -2 mV |  -0.019 mV |            ​ |          ​ |         2 mV |   0.366 mV |   Pass ✅    |
| residual offset      | ngspice              | residual             |           -2 mV |   0.116 mV |            ​ |          ​ |         2 mV |   0.285 mV |   Pass ✅    |
| crossover            | ngspice              | unity_gain           |          20 MHz | 21.942 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| phase margin         | ngspice              | phase_margin         |          55 deg | 74.592 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| SFDR                 | ngspice              | sfdr                 |           60 dB |  62.749 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| supply current       | ngspice              | supply               |               ​ |          ​ |            ​ |          ​ |       500 uA | 463.239 uA |   Pass ✅    |
| wake-up time         | ngspice              | wake                 |               ​ |          ​ |            ​ |          ​ |         5 us |   2.250 us |   Pass ✅    |
| loop gain at 1 Hz    | ngspice              | dc_gain              |           70 dB |  83.987 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| power-down current   | ngspice              | powerdown            |               ​ |          ​ |            ​ |          ​ |        50 nA |   4.750 nA |   Pass ✅    |
| input noise, 1 kHz to 500 kHz | ngspice              | noise                |               ​ |          ​ |            ​ |          ​ |          any |  91.246 uV |   Pass ✅    |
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
