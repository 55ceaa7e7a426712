module bindr_seq (
  input  logic CLK,
  input  logic EN,
  input  logic POR_N,
  output logic EN_BIAS,
  output logic EN_OTA,
  output logic RELEASE,
  output logic PG
);

  localparam int OTA_COUNT     = 2;
  localparam int RELEASE_COUNT = 14;
  localparam int PG_COUNT      = 40;
  localparam int WIDTH         = $clog2(PG_COUNT + 1);

  logic [1:0]       en_sync;
  logic [WIDTH-1:0] count;
  logic             clear_n;

  // the power-on reset clears the flops whatever EN does, since EN may be tied high
  assign clear_n = EN & POR_N;

  // every flop clears at once while EN or POR_N is low
  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) begin
      en_sync <= '0;
      count   <= '0;
      EN_BIAS <= 1'b0;
      EN_OTA  <= 1'b0;
      RELEASE <= 1'b0;
      PG      <= 1'b0;
    end else begin
      en_sync <= {en_sync[0], 1'b1};
      if (en_sync[1]) begin
        EN_BIAS <= 1'b1;
        if (count == WIDTH'(OTA_COUNT))
          EN_OTA <= 1'b1;
        if (count == WIDTH'(RELEASE_COUNT))
          RELEASE <= 1'b1;
        if (count == WIDTH'(PG_COUNT))
          PG <= 1'b1;
        else
          count <= count + 1'b1;
      end
    end
  end

endmodule
