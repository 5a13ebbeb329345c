// Zap on the model

`timescale 1ns / 1fs

module zap_model;

    logic sense_out;
    logic rail_low;
    logic source_high;
    real  stop_ns;

    petal_clamp_model clamp (
        .fire        (1'b0),
        .step        (1'b0),
        .sense_en    (1'b0),
        .keep_off    (1'b0),
        .vref_sel    (2'd0),
        .sense_out   (sense_out),
        .rail_low    (rail_low),
        .source_high (source_high)
    );

    // Stop at +stop_ns, the zap's tail included
    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns)) stop_ns = 3000.0;
        #(stop_ns);
        $finish(0);
    end

endmodule
