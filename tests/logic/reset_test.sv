// ----------------------------------------------------------------------------
// reset_test.sv    unknown outputs of kitspan_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module reset_test;

    logic       ref_clk = 1'b0;
    logic       fb      = 1'b0;
    logic       rst_n   = 1'b0;
    logic [1:0] reg_addr  = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic       narrow    = 1'b0;

    logic [7:0] reg_rdata;
    logic       lock;
    logic       hold;
    logic       en;
    logic [2:0] band;
    logic [4:0] ratio;

    kitspan_ctrl dut (
        .ref_clk   (ref_clk),
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .lock      (lock),
        .fb        (fb),
        .narrow    (narrow),
        .hold      (hold),
        .en        (en),
        .band      (band),
        .ratio     (ratio)
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // fb runs at 16 times the reference, out of phase with it, as it would
    // with the ring free-running during reset.
    always #2000 ref_clk = !ref_clk;
    always #125  fb      = !fb;

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    logic [18:0] outputs;
    logic [18:0] unknown;

    assign outputs = {reg_rdata, lock, hold, en, band, ratio};

    task automatic sample();
        for (int i = 0; i < 19; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Every address is read once after release, so that reg_rdata shows
    // each register's reset value.
    initial begin
        int count;

        unknown = '0;
        repeat (4) @(posedge ref_clk);
        #1000 sample();

        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        for (int address = 0; address < 4; address++) begin
            #1000 reg_addr = address[1:0];
            @(posedge ref_clk);
            #1000 sample();
        end
        repeat (8) begin
            @(posedge ref_clk);
            #1000 sample();
        end

        count = 0;
        for (int i = 0; i < 19; i++)
            count += unknown[i];
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
