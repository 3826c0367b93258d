// Control logic of the lunaquad PLL, clocked by the reference.
module lunaquad_control #(
  parameter int BIAS_WAIT_CYCLES = 100,
  parameter int CMFB_CYCLES      = 50,
  parameter int PRESET_CYCLES    = 20,
  parameter int COUNT_CYCLES     = 64,
  parameter int LOCK_CYCLES      = 32,
  parameter int LOSS_CYCLES      = 4,
  parameter int RELOCK_CYCLES    = 300
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       fb,
  input  logic       wide,
  output logic [2:0] band,
  output logic [3:0] icp,
  output logic [2:0] mod,
  output logic [1:0] preset,
  output logic       cmfb_force,
  output logic       pd,
  output logic       locked,
  output logic       cal_fail,
  output logic       busy
);
  logic            ref_rst_n;
  logic            wide_sync;

  logic [2:0]      rate;
  logic            start;
  logic            power_down;
  logic            band_override;
  logic [2:0]      band_value;
  logic            icp_override;
  logic [3:0]      icp_value;
  logic [3:0]      state;

  logic            table_write;
  logic [2:0]      table_write_rate;
  logic            table_write_valid;
  logic [2:0]      table_write_band;
  logic [3:0]      table_write_icp;
  logic            table_clear;
  logic [2:0]      table_clear_rate;
  logic [4:0]      table_valid;
  logic [4:0][2:0] table_band;
  logic [4:0][3:0] table_icp;

  logic [1:0]      count_start;
  logic [1:0]      count_busy;
  logic [1:0]      count_closing;
  logic [1:0]      count_done;
  logic [1:0]      count_ok;
  logic [1:0][7:0] count_value;

  logic            lock_run;
  logic            loss;

  // RESET AND INPUT SYNCHRONIZERS
  lunaquad_reset_sync ref_reset (.clk(ref_clk), .rst_n_in(rst_n), .rst_n_out(ref_rst_n));
  lunaquad_sync wide_sync_flops (.clk(ref_clk), .rst_n(ref_rst_n), .d(wide), .q(wide_sync));

  // REGISTERS AND TABLE
  lunaquad_registers registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .write(reg_write), .address(reg_addr), .write_data(reg_wdata), .read_data(reg_rdata),
    .rate(rate), .start(start), .power_down(power_down),
    .band_override(band_override), .band_value(band_value),
    .icp_override(icp_override), .icp_value(icp_value),
    .locked(locked), .loss(loss), .cal_fail(cal_fail), .busy(busy), .state(state),
    .table_write(table_write), .table_write_rate(table_write_rate),
    .table_write_valid(table_write_valid), .table_write_band(table_write_band),
    .table_write_icp(table_write_icp), .table_clear(table_clear),
    .table_clear_rate(table_clear_rate), .table_valid(table_valid),
    .table_band(table_band), .table_icp(table_icp)
  );

  // SEQUENCER
  lunaquad_sequencer #(
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES), .CMFB_CYCLES(CMFB_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES), .RELOCK_CYCLES(RELOCK_CYCLES)
  ) sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .rate(rate), .start(start), .power_down(power_down),
    .band_override(band_override), .band_value(band_value),
    .icp_override(icp_override), .icp_value(icp_value),
    .table_valid(table_valid), .table_band(table_band), .table_icp(table_icp),
    .table_write(table_write), .table_write_rate(table_write_rate),
    .table_write_valid(table_write_valid), .table_write_band(table_write_band),
    .table_write_icp(table_write_icp), .table_clear(table_clear),
    .table_clear_rate(table_clear_rate),
    .count_start(count_start), .count_busy(count_busy), .count_closing(count_closing),
    .count_done(count_done), .count_ok(count_ok), .count_value(count_value),
    .lock_run(lock_run), .locked(locked), .loss(loss),
    .band(band), .icp(icp), .mod(mod), .preset(preset), .cmfb_force(cmfb_force), .pd(pd),
    .busy(busy), .cal_fail(cal_fail), .state_code(state)
  );

  // FREQUENCY COUNTERS FOR THE SWEEP
  for (genvar k = 0; k < 2; k++) begin : g_frequency
    lunaquad_fb_counter #(.CYCLES(COUNT_CYCLES), .WIDTH(8)) frequency (
      .ref_clk(ref_clk), .rst_n(ref_rst_n), .fb(fb), .start(count_start[k]),
      .busy(count_busy[k]), .closing(count_closing[k]), .done(count_done[k]), .ok(count_ok[k]),
      .count(count_value[k])
    );
  end

  // LOCK DETECTOR
  lunaquad_lock_detect #(.LOCK_CYCLES(LOCK_CYCLES), .LOSS_CYCLES(LOSS_CYCLES)) lock (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(lock_run), .wide(wide_sync), .fb(fb),
    .locked(locked), .loss(loss)
  );
endmodule
