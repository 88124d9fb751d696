// Range decoder power-up run

`timescale 1ns / 1ps

// The decoder holds no state and has no reset pin. Its reset is the moment the static RNG
// pins settle after power-up, and from then on every enable and complement must be a level.
module cfg_reset_tb #(
    parameter int SETTLE_NS = 10
);

    logic [1:0] rng;
    logic [3:0] en;
    logic [3:0] en_b;
    int settled = 0;
    int unknown = 0;

    cfg decoder (.rng(rng), .en(en), .en_b(en_b));

    // count unknown or floating output bits once the inputs have settled
    task automatic settle(input logic [1:0] code, input string start);
        rng = code;
        #(SETTLE_NS);
        settled++;
        for (int leg = 0; leg < 4; leg++) begin
            if ($isunknown(en[leg])) begin
                unknown++;
                $display("UNKNOWN rng %b after %s: en[%0d] = %b", rng, start, leg, en[leg]);
            end
            if ($isunknown(en_b[leg])) begin
                unknown++;
                $display("UNKNOWN rng %b after %s: en_b[%0d] = %b", rng, start, leg, en_b[leg]);
            end
        end
    endtask

    initial begin
        // start from undriven pins, then from a driver still unknown
        $display("cfg_reset_tb: undriven start");
        for (int code = 0; code < 4; code++) begin
            rng = 2'bzz;
            #(SETTLE_NS);
            settle(code, "undriven pins");
        end

        $display("cfg_reset_tb: unknown start");
        for (int code = 0; code < 4; code++) begin
            rng = 2'bxx;
            #(SETTLE_NS);
            settle(code, "unknown pins");
        end

        // settle from one unknown pin
        $display("cfg_reset_tb: one pin unknown");
        for (int code = 0; code < 4; code++) begin
            rng = {1'bx, 1'(code)};
            #(SETTLE_NS);
            settle(code, "rng[1] unknown");
            rng = {1'(code >> 1), 1'bz};
            #(SETTLE_NS);
            settle(code, "rng[0] undriven");
        end

        $display("settled = %0d", settled);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
