`timescale 1ns / 1ps
// Common-mode look-up: the digital view of cells/cm_lut.spice, an inverting C-element.
// rail_b falls (set) when sp and sm are both high, rises (reset) when both are low, and holds
// while they disagree.
//
// How the flow sees it: one D latch (sky130_fd_sc_hd__dlxtp through the platform's latch map),
// open while the inputs agree, with the C-element's majority as its D. The majority makes D equal
// to the next state in every input state, so the latch never samples a D that moves as it shuts:
// leaving 11 or 00 by one input leaves the majority at the held value. A D of sp alone would
// race the gate closing on every exit from set or reset. The state's own path through the
// majority is read only while the latch is shut (open, the agreeing inputs decide D alone), and
// flow/cm_lut.sdc declares that loop false.
module cm_lut (
    input  logic sp,     // P restore output: high once its stage is back below the trip
    input  logic sm,     // M restore output, the same for the M stage
    output logic rail_b  // rail enable, active low: the rail pfet is on while rail_b is low
);
  logic c;       // true C-element output, as the internal node c of the transistor cell
  logic agree;   // the inputs agree: the latch is open
  logic c_next;  // the C-element's next state: the majority of sp, sm and c

  assign agree  = sp ~^ sm;
  assign c_next = (sp & sm) | (c & (sp | sm));

  always_latch begin
    if (agree) c = c_next;
  end

  assign rail_b = ~c;
endmodule
