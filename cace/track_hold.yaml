name: track_hold
description: Fully differential track-and-hold that stores an amplified copy of its own offset, on the SG13G2 3.3 V devices
PDK: ihp-sg13g2
cace_format: 5.2

# every row of signoff/track_hold.limits.toml, with its limits and unit; stretch rows have fail: false
# not run by CACE, and judged by signoff with the same benches in plain ngspice:
#   area and extracted netlists: the paths below name no layout, and pointing CACE at the built GDS has not been
#   tried; so make datasheet skips the area and runs on the schematic only, and signoff judges the area on the layout
#   and every row on the extracted netlist
#   the project's own rows (clock_gap, both common-mode margins, the prediction ratios) are not in the locked table;
#   their cmloop and prediction benches are commands that split nets or run two decks, which CACE's ngspice tool cannot

authorship:
  designer: ortho-track

paths:
  root: ..
  schematic: xschem/track_hold
  netlist: build/cace/netlist
  runs: build/cace/runs
  templates: cace/templates
  scripts: cace/scripts
  documentation: doc/datasheet

# the corners of the locked specification table; cace/corners holds their model lines, written by cace/make_templates.py
corners:
  tt: {process: tt, temperature: 27, vdd: 3.3, ibias: 1.0e-5, res: typ, cap: typ}
  slow: {process: ss, temperature: 125, vdd: 3.0, ibias: 9.0e-6, res: wcs, cap: wcs}
  fast: {process: ff, temperature: -40, vdd: 3.6, ibias: 1.1e-5, res: bcs, cap: bcs}

pins:
  vdd:
    display: VDD
    description: 3.3 V supply
    type: power
    direction: inout
    Vmin: 3.0
    Vmax: 3.6
  vss:
    display: VSS
    description: ground, also the substrate
    type: ground
    direction: inout
  inp:
    display: INP
    description: signal input, positive side
    type: signal
    direction: input
  inn:
    display: INN
    description: signal input, negative side
    type: signal
    direction: input
  fbp:
    display: FBP
    description: feedback sense, tied to outp at the load
    type: signal
    direction: input
  fbn:
    display: FBN
    description: feedback sense, tied to outn at the load
    type: signal
    direction: input
  outp:
    display: OUTP
    description: held output, positive side
    type: signal
    direction: output
  outn:
    display: OUTN
    description: held output, negative side
    type: signal
    direction: output
  vcm:
    display: VCM
    description: common-mode reference, vdd/2
    type: signal
    direction: input
  ibias:
    display: IBIAS
    description: 10 uA reference current sunk into the cell
    type: signal
    direction: input
  clk:
    display: CLK
    description: 1 MHz clock, high for track
    type: digital
    direction: input
  en:
    display: EN
    description: high to run, low for power-down
    type: digital
    direction: input
  offset1_a:
    display: OFFSET1_A
    description: battery resistor of the M1 gate, far end (test)
    type: signal
    direction: inout
  offset1_b:
    display: OFFSET1_B
    description: battery resistor of the M1 gate, gate side (test)
    type: signal
    direction: inout
  offset2_a:
    display: OFFSET2_A
    description: battery resistor of the M2 gate, far end (test)
    type: signal
    direction: inout
  offset2_b:
    display: OFFSET2_B
    description: battery resistor of the M2 gate, gate side (test)
    type: signal
    direction: inout
  offset3_a:
    display: OFFSET3_A
    description: battery resistor of the M3 gate, far end (test)
    type: signal
    direction: inout
  offset3_b:
    display: OFFSET3_B
    description: battery resistor of the M3 gate, gate side (test)
    type: signal
    direction: inout
  aux_gate_p:
    display: AUX_GATE_P
    description: auxiliary output stage gate, open in use (test)
    type: signal
    direction: inout
  aux_gate_n:
    display: AUX_GATE_N
    description: auxiliary output stage gate, open in use (test)
    type: signal
    direction: inout

default_conditions:
  corner:
    display: Corner
    description: tt (tt, 27 C, 3.3 V, 10 uA, typical rppd and cmim), slow (ss, 125 C, 3.0 V, 9 uA, wcs), fast (ff, -40 C, 3.6 V, 11 uA, bcs); every bench also has 2 pF between outp and outn, a 1 MHz clock and vcm at vdd/2
    enumerate: [tt, slow, fast]

parameters:
  offset:
    display: Residual offset, 40 samples
    description: residual input-referred offset with three 13.5 mV floating offsets injected, |mean| + 3 sigma of 40 mismatch samples
    spec:
      residual_3sigma:
        display: mean - 3 sigma and mean + 3 sigma
        unit: mV
        minimum:
          value: -2
        maximum:
          value: 2
    tool:
      ngspice:
        template: tb_th_offset_mc.sch
        collate: iterations
        format: ascii
        suffix: .data
        variables: [residual, supply]
        script: three_sigma.py
        script_variables: [residual_3sigma, residual_mean, residual_sigma]
    conditions:
      # the 40 samples at tt only; those at fast pass after extraction in one signoff sim (reference manual,
      # section Figures), those at slow have not been run, and the row for both stays on signoff/pending
      corner:
        enumerate: [tt]
      iterations:
        description: mismatch sample, also the seed
        minimum: 1
        maximum: 40
        step: linear
        stepsize: 1
    variables:
      residual:
        display: residual offset
        unit: V
    plot:
      offset_histogram:
        type: histogram
        xaxis: residual
        suffix: .png

  offset_corners:
    display: Residual offset at every corner
    description: the same residual offset without mismatch, at every corner
    spec:
      residual:
        display: residual offset
        unit: mV
        minimum:
          value: -2
        maximum:
          value: 2
    tool:
      ngspice:
        template: tb_th_offset.sch
        format: ascii
        suffix: .data
        variables: [residual, supply]

  unity_gain:
    display: Loop-gain crossover
    description: loop-gain crossover in follower connection, 2 pF between outp and outn
    spec:
      unity_gain:
        display: crossover
        unit: MHz
        minimum:
          value: 20
    tool:
      ngspice:
        template: tb_th_loop.sch
        format: ascii
        suffix: .data
        variables: [frequency, loop_gain, loop_phase, unity_gain, phase_margin, dc_gain]
    variables:
      frequency:
        display: frequency
        unit: Hz
      loop_gain:
        display: loop gain
        unit: dB
      loop_phase:
        display: loop phase
        unit: deg
    plot:
      loop_gain:
        type: semilogx
        xaxis: frequency
        yaxis: loop_gain
        suffix: .png
      loop_phase:
        type: semilogx
        xaxis: frequency
        yaxis: loop_phase
        suffix: .png

  phase_margin:
    display: Phase margin
    description: phase margin in follower connection, by loop-gain probe
    spec:
      phase_margin:
        display: phase margin
        unit: deg
        minimum:
          value: 55
    tool:
      ngspice:
        template: tb_th_loop.sch
        format: ascii
        suffix: .data
        variables: [frequency, loop_gain, loop_phase, unity_gain, phase_margin, dc_gain]

  sfdr:
    display: SFDR
    description: 200 mVpp differential coherent tone of 13/128 MHz, 128 held samples at 1 MHz
    spec:
      sfdr:
        display: SFDR
        unit: dB
        minimum:
          value: 60
    tool:
      ngspice:
        template: tb_th_sfdr.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: sfdr.py
        script_variables: [sfdr, bin, spectrum_db]
    variables:
      bin:
        display: bin of 128 held samples (carrier at 13)
      spectrum_db:
        display: level against the carrier
        unit: dB
    plot:
      held_spectrum:
        type: xyplot
        xaxis: bin
        yaxis: spectrum_db
        suffix: .png

  supply:
    display: Supply current
    description: average vdd current over one clock period while running, reference current included
    spec:
      supply:
        display: supply current
        unit: uA
        maximum:
          value: 500
    tool:
      ngspice:
        template: tb_th_offset.sch
        format: ascii
        suffix: .data
        variables: [residual, supply]

  wake:
    display: Wake-up time
    description: from en rising to the first held sample from which every later one lies within 0.5 mV of the final value, worst of en rising at four points of the clock period
    spec:
      wake:
        display: wake-up time
        unit: us
        maximum:
          value: 5
    tool:
      ngspice:
        template: tb_th_wake.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: wake.py
        script_variables: [wake, powerdown]

  dc_gain:
    display: Loop gain at 1 Hz (stretch)
    description: loop gain at 1 Hz in follower connection
    spec:
      dc_gain:
        display: loop gain at 1 Hz
        unit: dB
        minimum:
          value: 70
          fail: false
    tool:
      ngspice:
        template: tb_th_loop.sch
        format: ascii
        suffix: .data
        variables: [frequency, loop_gain, loop_phase, unity_gain, phase_margin, dc_gain]

  powerdown:
    display: Power-down current (stretch)
    description: vdd current with en low and the reference off
    spec:
      powerdown:
        display: power-down current
        unit: nA
        maximum:
          value: 50
          fail: false
    tool:
      ngspice:
        template: tb_th_wake.sch
        format: ascii
        suffix: .data
        variables: [null]
        script: wake.py
        script_variables: [wake, powerdown]

  noise:
    display: Input-referred noise (stretch)
    description: input-referred noise from .noise, integrated from 1 kHz to 500 kHz while tracking
    spec:
      noise:
        display: input noise, 1 kHz to 500 kHz
        unit: uV
        maximum:
          value: any
    tool:
      ngspice:
        template: tb_th_noise.sch
        format: ascii
        suffix: .data
        variables: [noise, spot_density]

  area:
    display: Area (stretch)
    description: bounding box of the whole block; the layout is not drawn yet, so make datasheet leaves this parameter out
    spec:
      area:
        display: area
        unit: um2
        maximum:
          value: 50000
          fail: false
    tool:
      magic_area
