// ----------------------------------------------------------------------------
// clutank_vco_standin.sv    behavioural VCO and divide-by-4
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module clutank_vco_standin #(
  parameter real INDUCTANCE  = 2.5e-9,
  parameter real BAND0_CAP   = 2.09e-12,
  parameter real UNIT_CAP    = 22.6e-15,
  parameter real STARTUP_NS  = 300.0
) (
  input  logic       en,
  input  logic [4:0] band,
  output logic       div4
);

  function automatic real band_frequency(input int code);
    real capacitance;
    capacitance = BAND0_CAP - code * UNIT_CAP;
    return 1.0 / (2.0 * 3.14159265358979 * $sqrt(INDUCTANCE * capacitance));
  endfunction

  // Half a div4 period in ns
  function automatic real half_period(input int code);
    return 2.0e9 / band_frequency(code);
  endfunction

  initial div4 = 1'b0;

  // The band is read once per half period, which is how a tank with a
  // switched bank follows a code change.
  always begin
    wait (en === 1'b1);
    #(STARTUP_NS);
    while (en === 1'b1) begin
      #(half_period(band));
      div4 = (en === 1'b1) ? ~div4 : 1'b0;
    end
    div4 = 1'b0;
  end

endmodule
