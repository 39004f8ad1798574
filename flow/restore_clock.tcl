# The flow's global route step defines the clock again with its period alone, which drops
# the 45 % waveform and the uncertainty between edges. Read the constraints again.
source $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
