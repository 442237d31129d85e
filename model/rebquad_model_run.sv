// Runs the rebquad model at one tuning word and writes its mid-interval samples.

`timescale 1ns / 1ps

module rebquad_model_run #(
    parameter TABLES = "."
);

    localparam real TCLK = 62.5;                    // ns, 16 MHz

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [23:0] tw = '0;
    logic [6:0]  d;
    logic        sel, neg_sin, neg_cos;
    real         sine, cosine;

    rebquad_model #(.TABLES(TABLES)) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .tw      (tw),
        .d       (d),
        .sel     (sel),
        .neg_sin (neg_sin),
        .neg_cos (neg_cos),
        .sine    (sine),
        .cosine  (cosine)
    );

    // CLOCK
    // Rising edges at TCLK/2 + k TCLK, as in the transistor benches, so that the
    // falling edge marks mid-interval.
    initial begin
        #(TCLK / 2);
        forever begin
            clk = 1'b1;
            #(TCLK / 2);
            clk = 1'b0;
            #(TCLK / 2);
        end
    end

    // STIMULUS AND RECORD
    initial begin
        int unsigned word, skip, count;
        string       path;
        int          file;

        if (!$value$plusargs("tw=%d", word)) $fatal(1, "rebquad_model_run: +tw= is missing");
        if (!$value$plusargs("samples=%d", count)) $fatal(1, "rebquad_model_run: +samples= is missing");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "rebquad_model_run: +out= is missing");
        if (!$value$plusargs("skip=%d", skip)) skip = 16;
        if (word >= (1 << 24)) $fatal(1, "rebquad_model_run: tw %0d does not fit 24 bits", word);
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "rebquad_model_run: can't write %s", path);
        tw = word[23:0];

        // Reset and enable change a quarter period after a falling edge, clear of both edges.
        #(2.25 * TCLK) rst_n = 1'b1;
        #(2 * TCLK) en = 1'b1;
        repeat (skip) @(negedge clk);
        repeat (count) begin
            @(negedge clk);
            #0.001 $fdisplay(file, "%.9e %.9e", sine, cosine);
        end
        $fclose(file);
        $finish;
    end

endmodule
