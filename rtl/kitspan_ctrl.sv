// ----------------------------------------------------------------------------
// kitspan_ctrl.sv    sequencer, band search, lock detector and registers
// ----------------------------------------------------------------------------
// The reference port is ref_clk because ref is a SystemVerilog keyword.
module kitspan_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,

    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       lock,

    input  logic       fb,
    input  logic       narrow,
    output logic       hold,
    output logic       en,
    output logic [2:0] band,
    output logic [4:0] ratio
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int COUNT_WIDTH = 10;

    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_RATIO  = 2'd1;
    localparam logic [1:0] ADDR_STATUS = 2'd2;
    localparam logic [1:0] ADDR_CFG    = 2'd3;

    localparam logic [7:0] RATIO_MIN      = 8'd10;
    localparam logic [7:0] RATIO_MAX      = 8'd16;
    localparam logic [7:0] LOCK_COUNT_MIN = 8'd32;

    localparam logic [9:0] HOLD_CYCLES    = 10'd64;
    localparam logic [9:0] SETTLE_CYCLES  = 10'd8;
    localparam logic [9:0] COUNT_CYCLES   = 10'd64;
    localparam logic [9:0] ACQUIRE_CYCLES = 10'd512;
    localparam logic [2:0] MISS_CYCLES    = 3'd4;

    localparam logic [COUNT_WIDTH-1:0] COUNT_TARGET = 10'd64;
    localparam logic [COUNT_WIDTH-1:0] COUNT_LOW    = 10'd58;
    localparam logic [COUNT_WIDTH-1:0] COUNT_HIGH   = 10'd70;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        HOLD    = 3'd1,
        SEARCH  = 3'd2,
        ACQUIRE = 3'd3,
        LOCKED  = 3'd4,
        TRACK   = 3'd5,
        FAIL    = 3'd6
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    logic [1:0] ref_reset_chain;
    logic [1:0] fb_reset_chain;
    logic       ref_rst_n;
    logic       fb_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_chain <= 2'b00;
        else        ref_reset_chain <= {ref_reset_chain[0], 1'b1};

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) fb_reset_chain <= 2'b00;
        else        fb_reset_chain <= {fb_reset_chain[0], 1'b1};

    assign ref_rst_n = ref_reset_chain[1];
    assign fb_rst_n  = fb_reset_chain[1];

    // ------------------------------------------------------------------------
    // Feedback counter (fb domain, Gray coded)
    // ------------------------------------------------------------------------
    logic [COUNT_WIDTH-1:0] fb_binary;
    logic [COUNT_WIDTH-1:0] fb_binary_next;
    logic [COUNT_WIDTH-1:0] fb_gray;

    assign fb_binary_next = fb_binary + 1'b1;

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // ------------------------------------------------------------------------
    // Crossings into the reference domain
    // ------------------------------------------------------------------------
    logic [COUNT_WIDTH-1:0] gray_meta;
    logic [COUNT_WIDTH-1:0] gray_sync;
    logic [COUNT_WIDTH-1:0] fb_count;
    logic                   narrow_meta;
    logic                   narrow_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta   <= '0;
            gray_sync   <= '0;
            narrow_meta <= 1'b0;
            narrow_sync <= 1'b0;
        end else begin
            gray_meta   <= fb_gray;
            gray_sync   <= gray_meta;
            narrow_meta <= narrow;
            narrow_sync <= narrow_meta;
        end

    for (genvar i = 0; i < COUNT_WIDTH; i++) begin : gray_to_binary
        assign fb_count[i] = ^gray_sync[COUNT_WIDTH-1:i];
    end

    // ------------------------------------------------------------------------
    // Register writes
    // ------------------------------------------------------------------------
    logic       enable;
    logic       band_force;
    logic [2:0] band_value;
    logic       relock;
    logic [4:0] ratio_value;
    logic [7:0] lock_count;
    logic       lost;
    logic       write_error;

    logic       write_ctrl;
    logic       write_ratio;
    logic       write_status;
    logic       write_cfg;
    logic       ratio_legal;
    logic       lock_count_legal;
    logic       ratio_change;
    logic       write_refused;
    logic       lost_event;

    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_ratio  = reg_we && reg_addr == ADDR_RATIO;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;
    assign write_cfg    = reg_we && reg_addr == ADDR_CFG;

    assign ratio_legal      = reg_wdata >= RATIO_MIN && reg_wdata <= RATIO_MAX;
    assign lock_count_legal = reg_wdata >= LOCK_COUNT_MIN;
    assign ratio_change     = write_ratio && ratio_legal && reg_wdata[4:0] != ratio_value;
    assign write_refused    = (write_ratio && !ratio_legal) || (write_cfg && !lock_count_legal);

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            enable      <= 1'b0;
            band_force  <= 1'b0;
            band_value  <= 3'd0;
            relock      <= 1'b0;
            ratio_value <= 5'd16;
            lock_count  <= 8'd64;
        end else begin
            if (write_ctrl) begin
                enable     <= reg_wdata[0];
                band_force <= reg_wdata[1];
                band_value <= reg_wdata[4:2];
                relock     <= reg_wdata[5];
            end
            if (write_ratio && ratio_legal)
                ratio_value <= reg_wdata[4:0];
            if (write_cfg && lock_count_legal)
                lock_count <= reg_wdata;
        end

    // A new event in the same cycle as a write-1-to-clear wins, so that no
    // loss or refused write can go unseen by a slow host.
    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            lost        <= 1'b0;
            write_error <= 1'b0;
        end else begin
            lost        <= lost_event    || (lost        && !(write_status && reg_wdata[6]));
            write_error <= write_refused || (write_error && !(write_status && reg_wdata[7]));
        end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    state_t                 state;
    logic [9:0]             timer;
    logic [1:0]             trial;
    logic                   counting;
    logic [2:0]             chosen;
    logic [COUNT_WIDTH-1:0] count_start;
    logic [COUNT_WIDTH-1:0] upper_count;
    logic [7:0]             narrow_run;
    logic [2:0]             miss_run;
    logic                   search_done;
    logic                   cal_fail;

    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_distance;
    logic [COUNT_WIDTH-1:0] upper_distance;
    logic [2:0]             trial_bit;
    logic [2:0]             chosen_next;
    logic [2:0]             final_band;
    logic [COUNT_WIDTH-1:0] final_count;
    logic                   count_done;
    logic                   lock_reached;
    logic                   lock_missed;

    assign count          = fb_count - count_start;
    assign count_distance = count >= COUNT_TARGET ? count - COUNT_TARGET : COUNT_TARGET - count;
    assign upper_distance = upper_count >= COUNT_TARGET ? upper_count - COUNT_TARGET
                                                        : COUNT_TARGET - upper_count;
    assign trial_bit      = 3'b100 >> trial;
    assign chosen_next    = count < COUNT_TARGET ? chosen | trial_bit : chosen;
    assign count_done     = counting && timer == COUNT_CYCLES - 1'b1;
    assign lock_reached   = narrow_sync && {1'b0, narrow_run} + 9'd1 >= {1'b0, lock_count};
    assign lock_missed    = !narrow_sync && miss_run == MISS_CYCLES - 1'b1;

    // The upper neighbour is the last trial that was refused, and its count
    // was kept then, so the fourth count only has to measure the chosen band.
    always_comb begin
        final_band  = chosen;
        final_count = count;
        if (chosen != 3'd7 && upper_distance < count_distance) begin
            final_band  = chosen + 3'd1;
            final_count = upper_count;
        end
    end

    assign lost_event = state == LOCKED && lock_missed;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            trial       <= 2'd0;
            counting    <= 1'b0;
            chosen      <= 3'd0;
            count_start <= '0;
            upper_count <= '0;
            narrow_run  <= 8'd0;
            miss_run    <= 3'd0;
            search_done <= 1'b0;
            cal_fail    <= 1'b0;
            hold        <= 1'b1;
            en          <= 1'b0;
            lock        <= 1'b0;
            band        <= 3'd0;
        end else if (!enable) begin
            state <= IDLE;
            hold  <= 1'b1;
            en    <= 1'b0;
            lock  <= 1'b0;
        end else if (ratio_change && state != IDLE && state != FAIL) begin
            state       <= HOLD;
            timer       <= '0;
            search_done <= 1'b0;
            hold        <= 1'b1;
            en          <= 1'b0;
            lock        <= 1'b0;
        end else begin
            case (state)

                // start
                IDLE: begin
                    state       <= HOLD;
                    timer       <= '0;
                    search_done <= 1'b0;
                    cal_fail    <= 1'b0;
                end

                // step 1: vctrl pulled to mid-supply
                HOLD: begin
                    timer      <= timer + 1'b1;
                    narrow_run <= 8'd0;
                    miss_run   <= 3'd0;
                    if (timer == HOLD_CYCLES - 1'b1) begin
                        timer <= '0;
                        if (band_force) begin
                            band  <= band_value;
                            state <= ACQUIRE;
                            hold  <= 1'b0;
                            en    <= 1'b1;
                        end else begin
                            state    <= SEARCH;
                            trial    <= 2'd0;
                            counting <= 1'b0;
                            chosen   <= 3'd0;
                            band     <= 3'b100;
                        end
                    end
                end

                // step 2: binary search, then the chosen band against its
                // upper neighbour
                SEARCH: begin
                    timer <= timer + 1'b1;
                    if (!counting) begin
                        if (timer == SETTLE_CYCLES - 1'b1) begin
                            timer       <= '0;
                            counting    <= 1'b1;
                            count_start <= fb_count;
                        end
                    end else if (count_done) begin
                        timer    <= '0;
                        counting <= 1'b0;
                        if (count == '0) begin
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end else if (trial != 2'd3) begin
                            chosen <= chosen_next;
                            if (count >= COUNT_TARGET)
                                upper_count <= count;
                            trial <= trial + 2'd1;
                            band  <= trial == 2'd2 ? chosen_next : chosen_next | (trial_bit >> 1);
                        end else if (final_count < COUNT_LOW || final_count > COUNT_HIGH) begin
                            band     <= final_band;
                            state    <= FAIL;
                            cal_fail <= 1'b1;
                        end else begin
                            band        <= final_band;
                            search_done <= 1'b1;
                            state       <= ACQUIRE;
                            hold        <= 1'b0;
                            en          <= 1'b1;
                        end
                    end
                end

                // steps 3 and 4: released, lock must come within 512 cycles
                ACQUIRE: begin
                    timer      <= timer + 1'b1;
                    narrow_run <= narrow_sync ? narrow_run + 8'd1 : 8'd0;
                    if (lock_reached) begin
                        state      <= LOCKED;
                        lock       <= 1'b1;
                        narrow_run <= 8'd0;
                        miss_run   <= 3'd0;
                    end else if (timer == ACQUIRE_CYCLES - 1'b1) begin
                        state    <= FAIL;
                        cal_fail <= 1'b1;
                        hold     <= 1'b1;
                        en       <= 1'b0;
                    end
                end

                LOCKED: begin
                    miss_run <= narrow_sync ? 3'd0 : miss_run + 3'd1;
                    if (lock_missed) begin
                        lock       <= 1'b0;
                        narrow_run <= 8'd0;
                        if (relock) begin
                            state       <= HOLD;
                            timer       <= '0;
                            hold        <= 1'b1;
                            en          <= 1'b0;
                            search_done <= 1'b0;
                        end else begin
                            state <= TRACK;
                        end
                    end
                end

                // loss without relock: still released, no time-out
                TRACK: begin
                    narrow_run <= narrow_sync ? narrow_run + 8'd1 : 8'd0;
                    if (lock_reached) begin
                        state      <= LOCKED;
                        lock       <= 1'b1;
                        narrow_run <= 8'd0;
                        miss_run   <= 3'd0;
                    end
                end

                // waits for enable to be cleared
                FAIL: begin
                    hold <= 1'b1;
                    en   <= 1'b0;
                    lock <= 1'b0;
                end

                default: state <= IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Register reads
    // ------------------------------------------------------------------------
    assign ratio = ratio_value;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            reg_rdata <= 8'd0;
        else
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {2'b00, relock, band_value, band_force, enable};
                ADDR_RATIO:  reg_rdata <= {3'b000, ratio_value};
                ADDR_STATUS: reg_rdata <= {write_error, lost, band, cal_fail, search_done, lock};
                default:     reg_rdata <= lock_count;
            endcase

endmodule
