// Register bus on clk500: control, training status and counters.
module registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  // CONTROL
  output logic        restart,         // one cycle
  output logic        prbs_select,
  output logic        prbs_clear,      // one cycle
  output logic [15:0] target,
  output logic [3:0]  integral_shift,
  // STATUS
  input  logic [2:0]  state,
  input  logic [1:0]  fail_reason,
  input  logic        prbs_sync,
  input  logic        ref_present,
  input  logic [3:0]  retries,
  input  logic [5:0]  coarse_code,
  input  logic [5:0]  fine_code,
  input  logic [15:0] freq_count,
  input  logic [15:0] prbs_errors,
  input  logic [15:0] ratio,
  input  logic [15:0] recentres,
  input  logic [15:0] lock_losses
);

  // ADDRESSES
  localparam logic [5:0] ADDR_CONTROL        = 6'h00;
  localparam logic [5:0] ADDR_STATUS         = 6'h01;
  localparam logic [5:0] ADDR_COARSE_CODE    = 6'h02;
  localparam logic [5:0] ADDR_FINE_CODE      = 6'h03;
  localparam logic [5:0] ADDR_FREQ_COUNT     = 6'h04;
  localparam logic [5:0] ADDR_PRBS_ERRORS    = 6'h05;
  localparam logic [5:0] ADDR_TARGET         = 6'h06;
  localparam logic [5:0] ADDR_RATIO          = 6'h07;
  localparam logic [5:0] ADDR_RECENTRES      = 6'h08;
  localparam logic [5:0] ADDR_LOCK_LOSSES    = 6'h09;
  localparam logic [5:0] ADDR_INTEGRAL_SHIFT = 6'h0A;

  localparam logic [15:0] TARGET_RESET = 16'd4096;
  // The climb can stop up to one 4-code step (6.8 %) above the target, so 4.0 GHz is the
  // highest target that keeps the search under the 4.285 GHz that the flow times with margin.
  localparam logic [15:0] TARGET_MAX = 16'd4096;
  localparam logic [3:0]  SHIFT_RESET = 4'd8;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      prbs_select <= 1'b0;
      prbs_clear <= 1'b0;
      target <= TARGET_RESET;
      integral_shift <= SHIFT_RESET;
    end else begin
      restart <= 1'b0;
      prbs_clear <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            restart <= reg_wdata[0];
            prbs_select <= reg_wdata[1];
            prbs_clear <= reg_wdata[2];
          end
          ADDR_TARGET: target <= (reg_wdata > TARGET_MAX) ? TARGET_MAX : reg_wdata;
          ADDR_INTEGRAL_SHIFT: integral_shift <= reg_wdata[3:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  logic [15:0] read_value;

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:        read_value = {14'd0, prbs_select, 1'b0};
      ADDR_STATUS:         read_value = {4'd0, retries, ref_present, prbs_sync, fail_reason,
                                         1'b0, state};
      ADDR_COARSE_CODE:    read_value = {10'd0, coarse_code};
      ADDR_FINE_CODE:      read_value = {10'd0, fine_code};
      ADDR_FREQ_COUNT:     read_value = freq_count;
      ADDR_PRBS_ERRORS:    read_value = prbs_errors;
      ADDR_TARGET:         read_value = target;
      ADDR_RATIO:          read_value = ratio;
      ADDR_RECENTRES:      read_value = recentres;
      ADDR_LOCK_LOSSES:    read_value = lock_losses;
      ADDR_INTEGRAL_SHIFT: read_value = {12'd0, integral_shift};
      default:             read_value = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= read_value;
  end

endmodule
