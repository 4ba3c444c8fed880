`timescale 1ns/1ps
// ============================================================================
// rudek_cal.sv    Gain trim successive-approximation search
// ============================================================================

// Cycles of the 4 us clock for a filter time constant of up to 32 us, the 30.3 us
// once measured at ss_cold with 5% left; the present bias reads 35.0 us there. DONE
// rises 351 cycles (1.404 ms) after reset release.
module rudek_cal #(
    parameter int START_CYCLES  = 64,   // VREF's 100 us rise: F lags the shrinking step under 1 mV
    parameter int BIT_CYCLES    = 44,   // 5.5 time constants, 0.4% of a trim step left
    parameter int SETTLE_CYCLES = 56    // 7 time constants, 0.14 mV of F's 150 mV fall left
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       cal,
    output logic [4:0] trim,
    output logic       half,
    output logic       done,
    output logic       err,
    output logic       sel1,
    output logic       sel2
);

    localparam int SYNC_CYCLES   = 2;
    localparam int DECIDE_CYCLES = BIT_CYCLES + SYNC_CYCLES;
    localparam int LONGEST       = START_CYCLES > DECIDE_CYCLES
                                 ? (START_CYCLES > SETTLE_CYCLES ? START_CYCLES : SETTLE_CYCLES)
                                 : (DECIDE_CYCLES > SETTLE_CYCLES ? DECIDE_CYCLES : SETTLE_CYCLES);
    localparam int COUNT_BITS    = $clog2(LONGEST + 1);
    localparam logic [COUNT_BITS-1:0] START_LAST  = COUNT_BITS'(START_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] DECIDE_LAST = COUNT_BITS'(DECIDE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_LAST = COUNT_BITS'(SETTLE_CYCLES - 1);

    typedef enum logic [2:0] {IDLE, START, SEARCH, SETTLE, FINISH} state_t;

    state_t     state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] bit_index;
    logic       comp_meta;
    logic       comp_sync;
    logic [4:0] trim_kept;

    // filter pair select
    rudek_sel select (.clk(clk), .rst_n(rst_n), .sel1(sel1), .sel2(sel2));

    // comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else begin
            comp_meta <= comp;
            comp_sync <= comp_meta;
        end
    end

    // current bit kept or cleared
    always_comb begin
        trim_kept = trim;
        trim_kept[bit_index] = comp_sync;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            cal       <= 1'b0;
            trim      <= 5'b10000;
            half      <= 1'b0;
            done      <= 1'b0;
            err       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    cal   <= 1'b1;
                    count <= '0;
                    state <= START;
                end

                START: begin
                    if (count == START_LAST) begin
                        count <= '0;
                        state <= SEARCH;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SEARCH: begin
                    if (count == DECIDE_LAST) begin
                        count <= '0;
                        if (bit_index == 3'd0) begin
                            trim  <= trim_kept;
                            cal   <= 1'b0;
                            half  <= 1'b1;
                            state <= SETTLE;
                        end else begin
                            trim      <= trim_kept | (5'b00001 << (bit_index - 1'b1));
                            bit_index <= bit_index - 1'b1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // F falls to its recording level before the host may convert
                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        count <= '0;
                        done  <= 1'b1;
                        err   <= (trim == 5'd0) || (trim == 5'd31);
                        state <= FINISH;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
