module bindr_seq (
  input  logic CLK,
  input  logic EN,
  input  logic POR_N,
  input  logic VIN_OK,
  output logic EN_BIAS,
  output logic EN_OTA,
  output logic RELEASE,
  output logic PG
);

  localparam int RELEASE_COUNT = 12;
  localparam int PG_COUNT      = 38;
  localparam int WIDTH         = $clog2(PG_COUNT);

  logic [1:0]       en_sync;
  logic [1:0]       vin_sync;
  logic [WIDTH-1:0] count;
  logic             clear_n;
  logic             run_n;

  // the power-on reset clears the flops whatever EN does, since EN may be tied high
  assign clear_n = EN & POR_N;

  // a loss of VIN clears the count and every enable after EN_BIAS at once. EN_BIAS
  // holds vin_sync clear too, so EN_OTA comes two edges or more after it even when
  // VIN_OK is already high. EN_BIAS is a flop of this clock and lifts the clear just
  // after an edge, a full period before the next one
  assign run_n = clear_n & EN_BIAS & VIN_OK;

  // enable and bias
  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n)
      en_sync <= '0;
    else
      en_sync <= {en_sync[0], 1'b1};
  end

  assign EN_BIAS = en_sync[1];

  // count from EN_OTA, held while VIN is absent
  always_ff @(posedge CLK or negedge run_n) begin
    if (!run_n) begin
      vin_sync <= '0;
      count    <= '0;
      RELEASE  <= 1'b0;
      PG       <= 1'b0;
    end else begin
      vin_sync <= {vin_sync[0], 1'b1};
      if (vin_sync[1]) begin
        if (count == WIDTH'(RELEASE_COUNT - 1))
          RELEASE <= 1'b1;
        if (count == WIDTH'(PG_COUNT - 1))
          PG <= 1'b1;
        else
          count <= count + 1'b1;
      end
    end
  end

  assign EN_OTA = vin_sync[1];

endmodule
