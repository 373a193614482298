
# CACE Summary for track_hold

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| crossover            | ngspice              | unity_gain           |          20 MHz | 30.007 MHz |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| phase margin         | ngspice              | phase_margin         |          55 deg | 77.325 deg |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |
| loop gain at 1 Hz    | dc_gain              |           70 dB |  90.271 dB |            ​ |          ​ |            ​ |          ​ |   Pass ✅    |

