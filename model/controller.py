import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402

INPUTS = ("clk_ctl", "rst_n", "div", *deck.THERM_NODES, "done", "up")
CODES = (*deck.COARSE_BITS, *deck.FINE_BITS, "tdc_en", "div_rst", "pfd_rst_n", "lock")
OUTPUTS = (*CODES, *deck.GAIN_BITS)


def model_top(parameters, swing_code):
    """pll_ctrl_cosim with the swing detector as a threshold on the tail code, and the codes in
    binary, which needs 15 bridges where the bank lines need 83. The filter's Kp and Ki are read
    out too, in a port of their own because d_cosim carries at most 32 bits a port; they change
    only at a gain load, so their bridges cost no time points."""
    overrides = ", ".join(f".{key}({value})" for key, value in parameters.items())
    return f"""`timescale 1ns/1ps
// Loop-model top: the d_cosim wrapper with a threshold swing detector and binary DCO codes.
module model_cosim (
  input  logic [{len(INPUTS) - 1}:0] in_vec,
  output logic [{len(CODES) - 1}:0] out_vec,
  output logic [{len(deck.GAIN_BITS) - 1}:0] gain_vec
);
  logic [31:0] coarse_low;
  logic [30:0] coarse_high;
  logic [19:0] fine_vec;
  logic [29:0] status_vec;
  logic [3:0] tail_code;
  logic [8:0] fine;
  logic swing_high;

  // in_vec: clk_ctl, rst_n, clk_div, q0..q9, done, up; the wrapper takes clk_div before rst_n
  pll_ctrl_cosim #({overrides}) u_wrapper (
    .in_vec({{in_vec[14], in_vec[12], in_vec[13], in_vec[11:0], swing_high}}),
    .coarse_low, .coarse_high, .fine_vec, .status_vec
  );

  for (genvar k = 0; k < 4; k++) begin : g_tail
    assign tail_code[k] = status_vec[21 - k];
  end
  for (genvar k = 0; k < 9; k++) begin : g_fine
    assign fine[k] = status_vec[17 - k];
  end
  assign swing_high = (tail_code >= 4'd{swing_code});
  assign out_vec = {{6'($countones({{coarse_low, coarse_high}})), fine, status_vec[27], status_vec[26],
                    status_vec[25], status_vec[24]}};
  assign gain_vec = {{u_wrapper.u_pll_ctrl.kp, u_wrapper.u_pll_ctrl.ki}};
endmodule
"""


def model_logic(swing_code, parameters=None):
    return deck.Logic(parameters=parameters or {}, top=model_top(parameters or {}, swing_code),
                      wrapper=ROOT / "tb" / "pll_ctrl_cosim.sv", inputs=INPUTS, outputs=OUTPUTS)


def logic_for(swing_code):
    """The controller for a run with the register presets given to the returned function."""
    return lambda settings: model_logic(swing_code, settings)
