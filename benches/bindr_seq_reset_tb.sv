`timescale 1ns / 1ps

module bindr_seq_reset_tb;

  logic clk = 1'b0;
  logic en;
  logic vin_ok;
  logic por_n = 1'b0;
  logic en_bias, en_ota, release_out, pg;

  bindr_seq dut (
    .CLK     (clk),
    .EN      (en),
    .POR_N   (por_n),
    .VIN_OK  (vin_ok),
    .EN_BIAS (en_bias),
    .EN_OTA  (en_ota),
    .RELEASE (release_out),
    .PG      (pg)
  );

  // 10 mhz, as from the bench
  always #50 clk = ~clk;

  task automatic sample(input string phase);
    $display("sample %s EN_BIAS=%b EN_OTA=%b RELEASE=%b PG=%b", phase, en_bias, en_ota, release_out, pg);
  endtask

  // en and vin_ok as at power-up, each tied low or high by +en= and +vin_ok=
  initial begin
    if (!$value$plusargs("en=%b", en)) begin
      $display("error no +en given");
      $finish;
    end
    if (!$value$plusargs("vin_ok=%b", vin_ok)) begin
      $display("error no +vin_ok given");
      $finish;
    end
    #440 sample("reset");
    #60 por_n = 1'b1;
    #540 sample("released");
    $display("end");
    $finish;
  end

endmodule
