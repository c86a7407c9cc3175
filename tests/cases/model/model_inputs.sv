`timescale 1ns / 1ps
// each case is its own run, chosen with +case=NAME, and ends as its line says:
// fatal: en_x EN is x
// fatal: en_z EN is z
// fatal: en_never EN is x
// fatal: lane_x unknown gate control
// fatal: padg_x unknown gate control
// fatal: senseg_z unknown gate control
// fatal: snspad_snk_x unknown gate control
// fatal: snspad_src_x unknown gate control
// fatal: vdd_nan VDD is not a number
// fatal: ready_x start-up state unknown
// fatal: gates_x_at_enable unknown gate control
// warnings: range 3 VDD
// warnings: range 2 temperature
// warnings: steady 0
// warnings: unpowered 0
module model_inputs;

  real        vdd = 0.0, temp = 27.0, r_ref = 2.91e3;
  logic       en;
  logic [7:0] lane = '1, padg = '0, senseg = '0;
  logic       snspad_snk = 1'b0, snspad_src = 1'b0;
  real        threshold = 0.9;
  real        i0;
  logic [8*24:1] name;

  megmira_model model (
      .vdd(vdd), .temp(temp), .r_ref(r_ref), .en(en),
      .lane(lane), .padg(padg), .senseg(senseg), .snspad_snk(snspad_snk), .snspad_src(snspad_src),
      .vth_src_lo(threshold), .vth_src_hi(threshold), .vth_snk_lo(threshold), .vth_snk_hi(threshold),
      .i_lane0(i0)
  );

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "model_inputs: no +case=NAME");

    // EN and the gate controls unknown while the supply is down, then the gate
    // controls unknown with the supply up and EN low
    if (name == "unpowered" || name == "gates_x_at_enable") begin
      lane = 'x;
      padg = 'x;
      senseg = 'x;
      snspad_snk = 1'bx;
      snspad_src = 1'bx;
      #20 en = 1'b0;
      #980 vdd = 1.8;
      #1000 if (name == "unpowered") begin
        lane = '1;
        padg = '0;
        senseg = '0;
        snspad_snk = 1'b0;
        snspad_src = 1'b0;
      end
      #10 en = 1'b1;
    end else begin
      if (name != "en_never") en = 1'b0;
      #10 vdd = 1.8;
      if (name != "en_never") en = 1'b1;
    end
    #2000;
    case (name)
      "en_x": en = 1'bx;
      "en_z": en = 1'bz;
      "en_never": ;
      "lane_x": lane[3] = 1'bx;
      "padg_x": padg[6] = 1'bx;
      "senseg_z": senseg[1] = 1'bz;
      "snspad_snk_x": snspad_snk = 1'bx;
      "snspad_src_x": snspad_src = 1'bx;
      "vdd_nan": vdd = 0.0 / 0.0;
      "ready_x": force model.running = 1'bx;
      "unpowered", "gates_x_at_enable": ;

      // three entries below or above the supply range, with steps that stay outside,
      // one switch-off, and two entries outside the temperature range
      "range": begin
        repeat (2) begin
          vdd = 1.99;
          #10 vdd = 2.0;
          #10 vdd = 1.8;
          #10;
        end
        vdd = 1.5;
        #10 vdd = 1.45;
        #10 vdd = 0.0;
        #10 vdd = 1.8;
        #10 temp = 101.0;
        #10 temp = 120.0;
        #10 temp = 27.0;
        #10 temp = -5.0;
        #10 temp = 100.0;
      end

      // both ends of both ranges count as inside
      "steady": begin
        vdd = 1.62;
        #10 vdd = 1.98;
        #10 temp = 0.0;
        #10 temp = 100.0;
      end

      default: $display("model_inputs: unknown case %0s", name);
    endcase
    #100;
    $display("model_inputs: case %0s ran to its end with i0 = %g A", name, i0);
    $finish;
  end

endmodule
