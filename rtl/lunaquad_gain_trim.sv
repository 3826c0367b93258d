// Pump code that holds icp x Kvco / N at its nominal value, from a band's count span.
module lunaquad_gain_trim (
  input  logic [2:0] rate,
  input  logic [7:0] span,      // count at the high preset minus count at the low preset
  output logic [3:0] code,
  output logic       in_range
);
  // NOMINAL CODE TABLE
  // Currents are in nA, 10 uA x mantissa x exponent, with both factors scaled by 100.
  function automatic longint current_na(input int c);
    longint mantissa;
    longint exponent;
    case (c % 4)
      0:       mantissa = 100;
      1:       mantissa = 120;
      2:       mantissa = 145;
      default: mantissa = 175;
    endcase
    case (c / 4)
      0:       exponent = 100;
      1:       exponent = 210;
      2:       exponent = 430;
      default: exponent = 890;
    endcase
    return mantissa * exponent;
  endfunction

  // The target current is TARGET_NA x N / span (19.2 uA x N / span).
  localparam longint TARGET_NA = 19200;

  // Largest span whose target reaches the geometric mean of codes c - 1 and c.
  function automatic int boundary_span(input int n, input int c);
    longint numerator;
    int     limit;
    numerator = (TARGET_NA * n) * (TARGET_NA * n);
    limit = 0;
    for (int s = 1; s < 256; s++)
      if (longint'(s) * longint'(s) * current_na(c - 1) * current_na(c) <= numerator) limit = s;
    return limit;
  endfunction

  function automatic logic [7:0] clamp_span(input longint s);
    return s > 255 ? 8'd255 : 8'(unsigned'(s));
  endfunction

  // RANGE AND CODE PER RATE
  logic [4:0][14:0] above;
  logic [4:0]       low_ok;
  logic [4:0]       high_ok;

  for (genvar r = 0; r < 5; r++) begin : g_rate
    localparam int N = 4 * (r + 4);
    localparam logic [7:0] LOW_SPAN  = clamp_span((TARGET_NA * N) / current_na(0));
    localparam logic [7:0] HIGH_SPAN = clamp_span((TARGET_NA * N + current_na(15) - 1) / current_na(15));

    for (genvar c = 1; c < 16; c++) begin : g_code
      localparam logic [7:0] LIMIT = 8'(unsigned'(boundary_span(N, c)));
      assign above[r][c-1] = span <= LIMIT;
    end

    assign low_ok[r]  = span <= LOW_SPAN;
    assign high_ok[r] = span >= HIGH_SPAN;
  end

  logic [14:0] row;

  always_comb begin
    row      = '0;
    in_range = 1'b0;
    if (rate < 3'd5) begin
      row      = above[rate];
      in_range = low_ok[rate] && high_ok[rate];
    end
  end

  always_comb begin
    code = '0;
    for (int c = 0; c < 15; c++) code = code + {3'd0, row[c]};
  end
endmodule
