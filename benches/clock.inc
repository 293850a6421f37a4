* ============================================================================
* clock.inc    CLK period of the top bench in CI
* ============================================================================
* The runs at the ends of the CLK range (runs/clock.toml) give the period
* as a corner parameter instead of this file.
.param clk_period = 1u
