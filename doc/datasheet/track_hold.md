<!-- written by make datasheet (CACE 2.13.0) from cace/track_hold.yaml -->
# track_hold

- Description: Fully differential track-and-hold that stores an amplified copy of its own offset, on the SG13G2 3.3 V devices
- PDK: ihp-sg13g2

## Authorship

- Designer: ortho-track
- Company: None
- Created: None
- Last modified: None
- License: None

## Pins

- vdd
  + Display: VDD
  + Description: 3.3 V supply
  + Type: power
  + Direction: inout
  + Vmin: 3.0
  + Vmax: 3.6
- vss
  + Display: VSS
  + Description: ground, also the substrate
  + Type: ground
  + Direction: inout
- inp
  + Display: INP
  + Description: signal input, positive side
  + Type: signal
  + Direction: input
- inn
  + Display: INN
  + Description: signal input, negative side
  + Type: signal
  + Direction: input
- fbp
  + Display: FBP
  + Description: feedback sense, tied to outp at the load
  + Type: signal
  + Direction: input
- fbn
  + Display: FBN
  + Description: feedback sense, tied to outn at the load
  + Type: signal
  + Direction: input
- outp
  + Display: OUTP
  + Description: held output, positive side
  + Type: signal
  + Direction: output
- outn
  + Display: OUTN
  + Description: held output, negative side
  + Type: signal
  + Direction: output
- vcm
  + Display: VCM
  + Description: common-mode reference, vdd/2
  + Type: signal
  + Direction: input
- ibias
  + Display: IBIAS
  + Description: 10 uA reference current sunk into the cell
  + Type: signal
  + Direction: input
- clk
  + Display: CLK
  + Description: 1 MHz clock, high for track
  + Type: digital
  + Direction: input
- en
  + Display: EN
  + Description: high to run, low for power-down
  + Type: digital
  + Direction: input
- offset1_a
  + Display: OFFSET1_A
  + Description: battery resistor of the M1 gate, far end (test)
  + Type: signal
  + Direction: inout
- offset1_b
  + Display: OFFSET1_B
  + Description: battery resistor of the M1 gate, gate side (test)
  + Type: signal
  + Direction: inout
- offset2_a
  + Display: OFFSET2_A
  + Description: battery resistor of the M2 gate, far end (test)
  + Type: signal
  + Direction: inout
- offset2_b
  + Display: OFFSET2_B
  + Description: battery resistor of the M2 gate, gate side (test)
  + Type: signal
  + Direction: inout
- offset3_a
  + Display: OFFSET3_A
  + Description: battery resistor of the M3 gate, far end (test)
  + Type: signal
  + Direction: inout
- offset3_b
  + Display: OFFSET3_B
  + Description: battery resistor of the M3 gate, gate side (test)
  + Type: signal
  + Direction: inout
- aux_gate_p
  + Display: AUX_GATE_P
  + Description: auxiliary output stage gate, open in use (test)
  + Type: signal
  + Direction: inout
- aux_gate_n
  + Display: AUX_GATE_N
  + Description: auxiliary output stage gate, open in use (test)
  + Type: signal
  + Direction: inout

## Default Conditions

- corner
  + Display: Corner
  + Description: tt (tt, 27 C, 3.3 V, 10 uA, typical rppd and cmim), slow (ss, 125 C, 3.0 V, 9 uA, wcs), fast (ff, -40 C, 3.6 V, 11 uA, bcs); every bench also has 2 pF between outp and outn, a 1 MHz clock and vcm at vdd/2
  + Enumerate: ['tt', 'slow', 'fast']

## Symbol

![Symbol of track_hold](track_hold_symbol.svg)

## Schematic

![Schematic of track_hold](track_hold_schematic.svg)
