// Range decoder and law model bench

`timescale 1ns / 1ps

// A breakpoint code moves every knee down by dV/32 (4.17 mV), the step of the I_U/32 and
// I_U/16 breakpoint legs.
module cfg_tb #(
    parameter real BP_STEP = 0.4 / 3 / 32,
    parameter real RATIO_TOLERANCE = 1e-3,
    parameter real SHIFT_TOLERANCE = 0.02
);

    logic [1:0] rng;
    logic [1:0] bp;
    logic [3:0] en;
    logic [3:0] en_b;
    real vctrl;
    real iout;
    int checks = 0;
    int failures = 0;
    real levels[3] = '{0.1, 0.5, 0.9};

    cfg decoder (.rng(rng), .en(en), .en_b(en_b));
    cuneslope_model model (.vctrl(vctrl), .en(en), .bp(bp), .iout(iout));

    // look up the gain of a range code
    function automatic real gain(input logic [1:0] code);
        case (code)
            2'b00: return 1.0;
            2'b01: return 2.0;
            2'b10: return 0.5;
            default: return 0.25;
        endcase
    endfunction

    // look up the output legs of a range code
    function automatic logic [3:0] legs(input logic [1:0] code);
        case (code)
            2'b00: return 4'b0111;
            2'b01: return 4'b1111;
            2'b10: return 4'b0011;
            default: return 4'b0001;
        endcase
    endfunction

    // EN0 and EN1 switch one output unit each, EN2 two and EN3 four, against a diode of four units.
    function automatic real mirror_gain(input logic [3:0] enables);
        return (enables[0] + enables[1] + 2 * enables[2] + 4 * enables[3]) / 4.0;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0 ? -value : value;
    endfunction

    task automatic check(input bit pass, input string message);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %s", message);
        end
    endtask

    task automatic sample(input real voltage, output real current);
        vctrl = voltage;
        #1;
        current = iout;
    endtask

    // find where the law crosses a current, between two control voltages
    task automatic crossing(input real target, input real low, input real high, output real voltage);
        real current;
        repeat (40) begin
            sample((low + high) / 2, current);
            if (current < target) low = (low + high) / 2;
            else high = (low + high) / 2;
        end
        voltage = (low + high) / 2;
    endtask

    initial begin
        real reference;
        real current;
        real ratio;
        real target;
        real voltage;
        real shift;

        // check the enables of every range code
        $display("cfg_tb: decoder");
        bp = 2'b00;
        vctrl = 0.5;
        for (int code = 0; code < 4; code++) begin
            rng = code;
            #1;
            check(en === legs(rng), $sformatf("rng %b: en %b, expected %b", rng, en, legs(rng)));
            for (int leg = 0; leg < 4; leg++) begin
                check(!$isunknown(en_b[leg]) && en_b[leg] === ~en[leg],
                      $sformatf("rng %b: en[%0d] %b with en_b[%0d] %b", rng, leg, en[leg], leg, en_b[leg]));
            end
            check(!$isunknown(en) && mirror_gain(en) == gain(rng),
                  $sformatf("rng %b: en %b switches a gain of %0.3f, expected %0.3f",
                            rng, en, mirror_gain(en), gain(rng)));
        end

        // compare every range code with 00
        $display("cfg_tb: range ratios");
        for (int code = 0; code < 4; code++) begin
            bp = code;
            foreach (levels[index]) begin
                rng = 2'b00;
                sample(levels[index], reference);
                check(reference > 0, $sformatf("bp %b, vctrl %0.2f V: iout %g A at rng 00", bp, levels[index], reference));
                for (int range = 1; range < 4; range++) begin
                    rng = range;
                    sample(levels[index], current);
                    ratio = current / reference;
                    check(magnitude(ratio / gain(rng) - 1) < RATIO_TOLERANCE,
                          $sformatf("bp %b, vctrl %0.2f V: rng %b gives %0.5f of rng 00, expected %0.5f",
                                    bp, levels[index], rng, ratio, gain(rng)));
                end
            end
        end

        // measure the knee shift at midscale
        $display("cfg_tb: breakpoint shift");
        for (int range = 0; range < 4; range++) begin
            rng = range;
            bp = 2'b00;
            sample(0.5, target);
            for (int code = 1; code < 4; code++) begin
                bp = code;
                crossing(target, 0.3, 0.6, voltage);
                shift = 0.5 - voltage;
                check(magnitude(shift / (code * BP_STEP) - 1) < SHIFT_TOLERANCE,
                      $sformatf("rng %b, bp %b: knee shift %0.3f mV, expected %0.3f mV",
                                rng, bp, shift * 1e3, code * BP_STEP * 1e3));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
