// Unknown code bits and non-finite input on the rota_logband model

`timescale 1ns / 1fs

module model_unknown_tb;

  real iin;
  logic [2:0] code;
  real iout;

  rota_logband_model dut (.iin(iin), .code(code), .iout(iout));

  task automatic show(input string name);
    $display("%s_nan = %0d", name, iout != iout);
    $display("%s_ua = %.4f", name, (iout != iout) ? -999.0 : iout * 1e6);
  endtask

  initial begin
    // no known code at the start
    iin = 8e-6;
    code = 3'bxxx;
    #10.5;
    show("before_code");
    code = 3'd3;
    #10;
    show("known_code");

    // one unknown bit, then a known code again
    code = 3'b0z1;
    #3;
    show("unknown_bit");
    code = 3'd3;
    #10;
    show("code_back");
    dut.restart_at_dc();
    #10;
    show("restarted");

    // NaN and infinite input
    iin = $bitstoreal(64'h7ff8_0000_0000_0000);
    #3;
    show("nan_input");
    iin = 8e-6;
    dut.restart_at_dc();
    #10;
    show("restarted_again");
    iin = -$bitstoreal(64'h7ff0_0000_0000_0000);
    #3;
    show("infinite_input");
    $finish;
  end

endmodule
