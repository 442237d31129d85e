// Reset test of the rebquad logic: no output may be unknown once reset has been asserted.

`timescale 1ns / 1ps

module rebquad_reset_tb #(
    parameter TABLES = "."
);

    localparam real TCLK = 62.5;                    // ns, 16 MHz
    localparam int  CYCLES = 3000;                  // clocks of random en and tw after reset
    localparam int  SHOWN = 10;                     // failures printed in full

    // Inputs are left without initial values, so that they stay unknown until driven.
    logic        clk;
    logic        rst_n;
    logic        en;
    logic [23:0] tw;
    logic [6:0]  d, model_d;
    logic        sel, neg_sin, neg_cos;
    logic        model_sel, model_neg_sin, model_neg_cos;
    real         sine, cosine;

    rebquad_logic logic_alone (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .tw      (tw),
        .d       (d),
        .sel     (sel),
        .neg_sin (neg_sin),
        .neg_cos (neg_cos)
    );

    rebquad_model #(.TABLES(TABLES)) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .tw      (tw),
        .d       (model_d),
        .sel     (model_sel),
        .neg_sin (model_neg_sin),
        .neg_cos (model_neg_cos),
        .sine    (sine),
        .cosine  (cosine)
    );

    // CLOCK
    initial begin
        clk = 1'b0;
        #(TCLK / 2);
        forever begin
            clk = 1'b1;
            #(TCLK / 2);
            clk = 1'b0;
            #(TCLK / 2);
        end
    end

    // CHECKS
    bit armed;                                      // set as reset is first asserted
    int cycle, checks, failures;

    wire [19:0] outputs = {d, sel, neg_sin, neg_cos, model_d, model_sel, model_neg_sin, model_neg_cos};

    task automatic check(input string moment);
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            if (failures <= SHOWN) begin
                $display("rebquad_reset_tb: cycle %0d, %s: rst_n %b en %b tw %h, d %b sel %b neg_sin %b neg_cos %b, model d %b sel %b neg_sin %b neg_cos %b",
                         cycle, moment, rst_n, en, tw, d, sel, neg_sin, neg_cos,
                         model_d, model_sel, model_neg_sin, model_neg_cos);
            end
        end
    endtask

    always @(posedge clk) begin
        cycle++;
        #1 if (armed) check("after the rising edge");
    end

    always @(negedge clk) begin
        #1 if (armed) check("after the falling edge");
    end

    always @(outputs) begin
        if (armed) check("on a change");
    end

    // STIMULUS
    // en and tw change either on the rising edge itself or at a random time in the cycle.
    int unsigned random_state = 32'd2463534242;

    function automatic int unsigned next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state;
    endfunction

    initial begin
        int unsigned choice;

        // uninitialised
        repeat (3) @(posedge clk);
        #(TCLK / 4);
        if (!$isunknown(outputs)) begin
            failures++;
            $display("rebquad_reset_tb: outputs %b are known before reset, so the test does not start uninitialised", outputs);
        end

        // reset with en and tw still unknown
        rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(posedge clk);
        #(TCLK / 4) en = 1'b0;
        @(negedge clk);
        #(TCLK / 8) tw = 24'd262144;
        @(posedge clk);
        #(TCLK / 4) rst_n = 1'b1;

        // random en and tw, with reset asserted again now and then
        repeat (CYCLES) begin
            @(posedge clk);
            choice = next_random() % 16;
            if (choice < 2) begin
                en <= ~en;
            end else if (choice < 4) begin
                tw <= 24'(next_random());
            end else if (choice < 5) begin
                en <= ~en;
                tw <= 24'(next_random());
            end else if (choice < 7) begin
                #(1 + next_random() % 60) en = ~en;
            end else if (choice < 9) begin
                #(1 + next_random() % 60) tw = 24'(next_random());
            end else if (choice == 9 && next_random() % 8 == 0) begin
                #(1 + next_random() % 28) rst_n = 1'b0;
                @(posedge clk);
                #(TCLK / 4) rst_n = 1'b1;
            end
        end
        @(posedge clk);
        #(TCLK / 4);

        $display("rebquad_reset_tb: checks = %0d, failures = %0d", checks, failures);
        $finish;
    end

endmodule
