// Self-checking testbench of the Giebel-Bias model: power-down, start-up delay, RANGE toggle and unknown inputs.
`timescale 1ns / 1ps

module giebel_bias_tb;
  logic en, range_high;
  real vdd, temperature;
  real isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, isnk2, isnk3, ipd;
  integer errors = 0;
  logic expect_unknown = 1'b0;

  giebel_bias dut (.*);

  // OUTPUT WATCH
  // every output must be a number whenever the inputs are known
  always #50 begin
    if (!expect_unknown)
      check_known();
  end

  task check_known;
    real values [0:8];
    values = '{isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, isnk2, isnk3, ipd};
    for (int k = 0; k < 9; k++)
      if (values[k] != values[k]) begin
        $display("ERROR at %0t ns: output %0d is unknown", $time, k);
        errors++;
      end
  endtask

  task expect_outputs(input real low, input real high, input string what);
    real values [0:7];
    values = '{isrc0, isrc1, isrc2, isrc3, isnk0, isnk1, isnk2, isnk3};
    for (int k = 0; k < 8; k++)
      if (!(values[k] >= low && values[k] <= high)) begin
        $display("ERROR at %0t ns, %s: output %0d is %g A, expected %g to %g A", $time, what, k, values[k], low,
                 high);
        errors++;
      end
  endtask

  task expect_power_down(input string what);
    expect_outputs(0.0, 0.0, what);
    if (!(ipd > 0.0 && ipd < 200e-9)) begin
      $display("ERROR at %0t ns, %s: power-down current %g A", $time, what, ipd);
      errors++;
    end
  endtask

  initial begin
    vdd = 0.0;
    temperature = 27.0;
    en = 1'b1;
    range_high = 1'b0;

    // POWER-DOWN
    #1000 expect_power_down("no supply");
    vdd = 3.3;
    en = 1'b0;
    #1000 expect_power_down("EN low");

    // START-UP FROM EN
    en = 1'b1;
    #(500.0 * dut.T_START_LO) expect_outputs(0.0, 0.0, "half the start-up time after EN");
    #(500.0 * dut.T_START_LO + 100) expect_outputs(475e-9, 525e-9, "after the start-up time, 500 nA range");
    if (ipd != 0.0) begin
      $display("ERROR: power-down current %g A while running", ipd);
      errors++;
    end

    // RANGE TOGGLE
    range_high = 1'b1;
    #100 expect_outputs(4.75e-6, 5.25e-6, "RANGE high");
    if (!(isrc0 / isnk0 > 0.95 && isrc0 / isnk0 < 1.05)) begin
      $display("ERROR: source and sink differ, %g A against %g A", isrc0, isnk0);
      errors++;
    end
    range_high = 1'b0;
    #100 expect_outputs(475e-9, 525e-9, "RANGE back low");

    // START-UP FROM THE SUPPLY
    vdd = 1.0;
    #100 expect_power_down("supply at 1 V");
    range_high = 1'b1;
    vdd = 3.3;
    #(500.0 * dut.T_START_HI) expect_outputs(0.0, 0.0, "half the start-up time after the supply");
    #(500.0 * dut.T_START_HI + 100) expect_outputs(4.75e-6, 5.25e-6, "after the start-up time, 5 uA range");

    // EN DROPPED DURING START-UP
    en = 1'b0;
    #100 en = 1'b1;
    #(500.0 * dut.T_START_HI) en = 1'b0;
    #10 en = 1'b1;
    #(500.0 * dut.T_START_HI + 100) expect_outputs(0.0, 0.0, "start-up restarted by an EN pulse");
    #(500.0 * dut.T_START_HI) expect_outputs(4.75e-6, 5.25e-6, "after the restarted start-up");

    // UNKNOWN INPUT
    expect_unknown = 1'b1;
    en = 1'bx;
    #10 if (isrc0 == isrc0 || isnk3 == isnk3) begin
      $display("ERROR: an unknown EN gives known outputs");
      errors++;
    end
    en = 1'b1;
    #10 expect_unknown = 1'b0;

    #1000;
    if (errors != 0) $fatal(1, "giebel_bias_tb: %0d errors", errors);
    $display("giebel_bias_tb: passed");
    $finish;
  end
endmodule
