# ==========================================================================
#  d3l_stage.sdc : the block is self-timed, so nothing is clocked
# ==========================================================================
# A virtual clock only gives the tools a time base; no path is held to it.
create_clock -name virtual -period 10
