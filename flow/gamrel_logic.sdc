# ==============================================================================
# gamrel_logic.sdc            Clocks of gamrel_logic at 125 MHz
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name ref_clk  -period 8.0 [get_ports ref_clk]
create_clock -name div_clk  -period 8.0 [get_ports div_clk]

# In lock the phase detector holds the rising edge of ref_d on the divider's
# rising edge, so refd_clk is declared in phase with div_clk. The DTC code
# register loads on the falling edge of ref_d, which leaves the word launched
# by a divider edge half a period, and the same half period back to div_clk.
create_clock -name refd_clk -period 8.0 -waveform {0.0 4.0} [get_ports refd_clk]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The reference domain meets the divider domain only through the mirrored
# settings and status, whose data are stable when the strobe is sampled.
set_clock_groups -asynchronous -group {ref_clk} -group {div_clk refd_clk}
