# Verilog models: the shared timing-check include (cells/rastel_flop.vh)

A new cell's model (`cells/<cell>/<cell>.v`) keeps its own ports, `reg state...`, notifier
reg(s), capture/reset `always` blocks, `always @(notifier) state <= 1'bx;` (gated as the cell
needs, e.g. `if (RESET_B !== 1'b0)`), power-pin check, `localparam real T_SETUP_R, T_SETUP_F,
T_HOLD_R, T_HOLD_F, T_WH, T_WL` and specify block, all inside its ``ifndef FUNCTIONAL``
section as in `rastel__dff_1.v`; right after `endspecify` it writes only
`` `include "rastel_flop.vh" `` instead of copying the behavioural checks (Icarus 13 never
runs `$setuphold`/`$width`, the include's `always` blocks on `$realtime` toggle the same
notifier). Before the include the model may `` `define `` `RASTEL_TCHK_EN` (expression gating
the CLK/D checks, default `1'b1`; `rastel__dffr_1` uses `rb_hi`, a set flop would use its
`SET_B === 1'b1` wire), `RASTEL_NOTIFIER_D` / `RASTEL_NOTIFIER_CLK` (regs toggled by D
setup/hold resp. CLK width violations, default `notifier`; `rastel__sync2_1` sets
`RASTEL_NOTIFIER_CLK notifier_clk`) and `RASTEL_TCHK_CLK_RISE` (extra statements in the
rising-CLK check, before `t_clk_r` updates, e.g. the recovery check
`if (($realtime - t_rb_r) < T_REC) violate_d;`); the include `` `undef``s all four at its
end. It declares `real t_clk_r, t_clk_f, t_d_r, t_d_f` and the tasks `violate_d`,
`violate_clk`, which the model's own extra checks may use (see the removal / reset-width
block after the include in `rastel__dffr_1.v`; reals the hook reads, like `t_rb_r`, are
declared before the include). Pins must be called `CLK` and `D`. Compile with
`-I <repo>/cells` (done by `flow/vlog_test.sh` and `flow/simcheck.tcl`; without it
iverilog stops with a syntax error, never silently); the file is plain Verilog-2005 and is
empty under `FUNCTIONAL` or `RASTEL_NO_BEHAV_TCHK`. Testbench: `flow/vlog_test.sh <cell>`
uses `tests/cases/tb_<cell>.v` if present, otherwise the family bench
`tests/cases/tb_<cell without _N>.v` (e.g. `tb_rastel__dff.v` serves every `rastel__dff_<N>`),
which instantiates `` `RASTEL_DUT`` and prints `PASS tb_` + `` `RASTEL_DUT_STR``; the script
defines both macros for every cell, so a family bench for e.g. `rastel__dffr_<N>` only needs
those two macros in place of the cell name.
