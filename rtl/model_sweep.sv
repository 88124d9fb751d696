// Law sweep of the model
`timescale 1ns / 1ps

module model_sweep;

    real vctrl;
    logic [1:0] rng;
    logic [1:0] bp;
    logic [3:0] en;
    logic [3:0] en_b;
    real iout;

    real low;
    real high;
    real step;
    int codes;
    int points;
    int count;

    cfg decoder (
        .rng(rng),
        .en(en),
        .en_b(en_b)
    );

    cuneslope_model model (
        .vctrl(vctrl),
        .en(en),
        .bp(bp),
        .iout(iout)
    );

    initial begin
        // read the sweep
        if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)
                || !$value$plusargs("step=%f", step) || step <= 0.0 || high < low) begin
            $fatal(1, "give +low=V +high=V +step=V with step > 0 and high >= low");
        end
        codes = $test$plusargs("codes") ? 16 : 1;
        points = $rtoi((high - low) / step + 0.5) + 1;

        // report the parameters in use
        $display("parameter I_U = %.9e", model.I_U);
        $display("parameter R_U = %.9e", model.R_U);
        $display("parameter FLOOR = %.9e", model.FLOOR);
        $display("parameter V_1 = %.9e", model.V_1);
        $display("parameter V_2 = %.9e", model.V_2);
        $display("parameter V_3 = %.9e", model.V_3);
        $display("parameter V_4 = %.9e", model.V_4);
        $display("parameter V_5 = %.9e", model.V_5);
        $display("parameter V_6 = %.9e", model.V_6);
        $display("parameter W_1 = %.9e", model.W_1);
        $display("parameter W_2 = %.9e", model.W_2);
        $display("parameter W_3 = %.9e", model.W_3);
        $display("parameter W_4 = %.9e", model.W_4);
        $display("parameter W_5 = %.9e", model.W_5);
        $display("parameter W_6 = %.9e", model.W_6);

        // sweep VCTRL at each code, RNG in the upper two bits
        count = 0;
        for (int code = 0; code < codes; code++) begin
            {rng, bp} = code[3:0];
            for (int n = 0; n < points; n++) begin
                vctrl = low + n * step;
                #1;
                $display("sweep %b %b %.6f %.9e", rng, bp, vctrl, iout);
                count++;
            end
        end
        $display("done %0d", count);
        $finish;
    end

endmodule
