module bindr_seq_cosim (
  input  logic [3:0] inputs,
  output logic [3:0] outputs
);

  // inputs = {VIN_OK, POR_N, EN, CLK}, outputs = {PG, RELEASE, EN_OTA, EN_BIAS}, msb first in the d_cosim port lists
  bindr_seq sequencer (
    .CLK     (inputs[0]),
    .EN      (inputs[1]),
    .POR_N   (inputs[2]),
    .VIN_OK  (inputs[3]),
    .EN_BIAS (outputs[0]),
    .EN_OTA  (outputs[1]),
    .RELEASE (outputs[2]),
    .PG      (outputs[3])
  );

endmodule
