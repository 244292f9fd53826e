// Real-number model of Giebel-Bias: every output current against RANGE, supply and temperature.
`timescale 1ns / 1ps

module giebel_bias (
  input  logic en,
  input  logic range_high,    // RANGE pin, 1 selects the 5 uA range
  input  real  vdd,           // V
  input  real  temperature,   // C
  output real  isrc0, isrc1, isrc2, isrc3,  // A, sourced into a load 0.7 V below VDD
  output real  isnk0, isnk1, isnk2, isnk3,  // A, sunk from a load 0.7 V above VSS
  output real  ipd            // A, supply current while powered down
);

`include "giebel_bias_parameters.svh"

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real PAIR_RATIO = 8.0;
  localparam real ROOM = 27.0;
  localparam real NOMINAL_SUPPLY = 3.3;
  localparam real SUPPLY_MIN = 2.2;

  // TEMPERATURE CURVE
  // parabola through the values characterised at -40, 27 and 125 C
  function automatic real tcurve(input real cold, input real room, input real hot, input real celsius);
    tcurve = cold * (celsius - 27.0) * (celsius - 125.0) / ((-40.0 - 27.0) * (-40.0 - 125.0))
           + room * (celsius + 40.0) * (celsius - 125.0) / ((27.0 + 40.0) * (27.0 - 125.0))
           + hot * (celsius + 40.0) * (celsius - 27.0) / ((125.0 + 40.0) * (125.0 - 27.0));
  endfunction

  // SUPPLY DEPENDENCE
  // a characterised value at 3.3 V with its relative change per volt, both against temperature
  function automatic real supply_factor(input real line_cold, input real line_room, input real line_hot,
                                        input real supply, input real celsius);
    supply_factor = 1.0 + tcurve(line_cold, line_room, line_hot, celsius) * (supply - NOMINAL_SUPPLY);
  endfunction

  function automatic real characterised(input real cold, input real room, input real hot, input real line_cold,
                                        input real line_room, input real line_hot, input real supply,
                                        input real celsius);
    characterised = tcurve(cold, room, hot, celsius) * supply_factor(line_cold, line_room, line_hot, supply, celsius);
  endfunction

  // LOOP
  // The pair's gate voltages differ by eta * UT * ln(8 * kcore) across the string R, where kcore is
  // MP1's copy of the diode current and eta the pair's departure from weak inversion.
  function automatic real loop_current(input logic high, input real supply, input real celsius);
    real heat, thermal, resistance, eta, kcore;
    heat = celsius - ROOM;
    thermal = BOLTZMANN * (celsius + 273.15) / CHARGE;
    if (high) begin
      resistance = R_HI * (1.0 + R_HI_TC1 * heat + R_HI_TC2 * heat * heat)
                 * supply_factor(R_HI_LINE_COLD, R_HI_LINE_ROOM, R_HI_LINE_HOT, supply, celsius);
      eta = tcurve(ETA_HI_COLD, ETA_HI_ROOM, ETA_HI_HOT, celsius);
      kcore = characterised(KCORE_HI_COLD, KCORE_HI_ROOM, KCORE_HI_HOT,
                            KCORE_HI_LINE_COLD, KCORE_HI_LINE_ROOM, KCORE_HI_LINE_HOT, supply, celsius);
    end else begin
      resistance = R_LO * (1.0 + R_LO_TC1 * heat + R_LO_TC2 * heat * heat)
                 * supply_factor(R_LO_LINE_COLD, R_LO_LINE_ROOM, R_LO_LINE_HOT, supply, celsius);
      eta = tcurve(ETA_LO_COLD, ETA_LO_ROOM, ETA_LO_HOT, celsius);
      kcore = characterised(KCORE_LO_COLD, KCORE_LO_ROOM, KCORE_LO_HOT,
                            KCORE_LO_LINE_COLD, KCORE_LO_LINE_ROOM, KCORE_LO_LINE_HOT, supply, celsius);
    end
    loop_current = eta * thermal * $ln(PAIR_RATIO * kcore) / resistance;
  endfunction

  // MIRRORS
  function automatic real source_ratio(input logic high, input real supply, input real celsius);
    source_ratio = high ? characterised(KSRC_HI_COLD, KSRC_HI_ROOM, KSRC_HI_HOT,
                                        KSRC_HI_LINE_COLD, KSRC_HI_LINE_ROOM, KSRC_HI_LINE_HOT, supply, celsius)
                        : characterised(KSRC_LO_COLD, KSRC_LO_ROOM, KSRC_LO_HOT,
                                        KSRC_LO_LINE_COLD, KSRC_LO_LINE_ROOM, KSRC_LO_LINE_HOT, supply, celsius);
  endfunction

  function automatic real sink_ratio(input logic high, input real supply, input real celsius);
    sink_ratio = high ? characterised(KSNK_HI_COLD, KSNK_HI_ROOM, KSNK_HI_HOT,
                                      KSNK_HI_LINE_COLD, KSNK_HI_LINE_ROOM, KSNK_HI_LINE_HOT, supply, celsius)
                      : characterised(KSNK_LO_COLD, KSNK_LO_ROOM, KSNK_LO_HOT,
                                      KSNK_LO_LINE_COLD, KSNK_LO_LINE_ROOM, KSNK_LO_LINE_HOT, supply, celsius);
  endfunction

  // START-UP
  // The outputs stay off for the start-up time after the supply reaches its minimum with EN high,
  // or after EN rises with the supply present. A RANGE change takes effect at once.
  logic running, started;

  always @* running = en === 1'b1 && vdd >= SUPPLY_MIN;

  initial started = 1'b0;

  always @(posedge running) begin : start_up
    started = 1'b0;
    #(1000.0 * (range_high === 1'b1 ? T_START_HI : T_START_LO)) started = 1'b1;
  end

  always @(negedge running) begin
    disable start_up;
    started = 1'b0;
  end

  // OUTPUTS
  // An unknown EN or RANGE makes every output NaN, so a testbench sees it.
  real core, source, sink, unknown;

  always @* begin
    unknown = $sqrt(-1.0);
    if ($isunknown(en) || $isunknown(range_high)) begin
      source = unknown;
      sink = unknown;
      ipd = unknown;
    end else if (running && started) begin
      core = loop_current(range_high, vdd, temperature);
      source = core * source_ratio(range_high, vdd, temperature);
      sink = core * sink_ratio(range_high, vdd, temperature);
      ipd = 0.0;
    end else begin
      source = 0.0;
      sink = 0.0;
      ipd = tcurve(IPD_COLD, IPD_ROOM, IPD_HOT, temperature);
    end
    isrc0 = source;
    isrc1 = source;
    isrc2 = source;
    isrc3 = source;
    isnk0 = sink;
    isnk1 = sink;
    isnk2 = sink;
    isnk3 = sink;
  end
endmodule
