// Register file of the control logic, with the per-rate table of band and pump codes.
module lunaquad_registers (
  input  logic            clk,
  input  logic            rst_n,

  // register port
  input  logic            write,
  input  logic [3:0]      address,
  input  logic [7:0]      write_data,
  output logic [7:0]      read_data,

  // controls
  output logic [2:0]      rate,
  output logic            start,
  output logic            power_down,
  output logic            band_override,
  output logic [2:0]      band_value,
  output logic            icp_override,
  output logic [3:0]      icp_value,

  // status
  input  logic            locked,
  input  logic            loss,
  input  logic            cal_fail,
  input  logic            busy,
  input  logic [3:0]      state,

  // table writes from the sequencer, which win over the port
  input  logic            table_write,
  input  logic [2:0]      table_write_rate,
  input  logic            table_write_valid,
  input  logic [2:0]      table_write_band,
  input  logic [3:0]      table_write_icp,
  input  logic            table_clear,
  input  logic [2:0]      table_clear_rate,
  output logic [4:0]      table_valid,
  output logic [4:0][2:0] table_band,
  output logic [4:0][3:0] table_icp
);
  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] PUMP   = 4'd2;
  localparam logic [3:0] STATUS = 4'd3;
  localparam logic [3:0] TABLE0 = 4'd4;

  logic       lost;
  logic [2:0] entry;   // table row at the address, 4 to 8 wrapping to 0 to 4

  // CONTROL REGISTERS
  // A rate above 4 names no modulus, so such a write leaves the rate as it was.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rate          <= 3'd0;
      start         <= 1'b0;
      power_down    <= 1'b1;
      band_override <= 1'b0;
      band_value    <= 3'd0;
      icp_override  <= 1'b0;
      icp_value     <= 4'd0;
      lost          <= 1'b0;
    end else begin
      if (write && address == CTRL) begin
        if (write_data[2:0] < 3'd5) rate <= write_data[2:0];
        start      <= write_data[3];
        power_down <= write_data[4];
      end
      if (write && address == BAND) begin
        band_override <= write_data[7];
        band_value    <= write_data[2:0];
      end
      if (write && address == PUMP) begin
        icp_override <= write_data[7];
        icp_value    <= write_data[3:0];
      end
      if (loss) lost <= 1'b1;
      else if (write && address == STATUS) lost <= 1'b0;
    end

  // RATE TABLE
  for (genvar r = 0; r < 5; r++) begin : g_table
    localparam logic [2:0] RATE = 3'(unsigned'(r));

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        table_valid[r] <= 1'b0;
        table_band[r]  <= 3'd0;
        table_icp[r]   <= 4'd0;
      end else if (table_write && table_write_rate == RATE) begin
        table_valid[r] <= table_write_valid;
        table_band[r]  <= table_write_band;
        table_icp[r]   <= table_write_icp;
      end else if (table_clear && table_clear_rate == RATE) begin
        table_valid[r] <= 1'b0;
      end else if (write && address == TABLE0 + {1'b0, RATE}) begin
        table_valid[r] <= write_data[7];
        table_band[r]  <= write_data[6:4];
        table_icp[r]   <= write_data[3:0];
      end
  end

  // READ BACK
  assign entry = address[2:0] - 3'd4;

  always_comb begin
    case (address)
      CTRL:    read_data = {3'd0, power_down, start, rate};
      BAND:    read_data = {band_override, 4'd0, band_value};
      PUMP:    read_data = {icp_override, 3'd0, icp_value};
      STATUS:  read_data = {locked, lost, cal_fail, busy, state};
      4'd4, 4'd5, 4'd6, 4'd7, 4'd8: begin
        read_data = {table_valid[entry], table_band[entry], table_icp[entry]};
      end
      default: read_data = 8'd0;
    endcase
  end
endmodule
