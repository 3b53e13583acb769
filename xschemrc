# xschem start-up

# Read the kit's settings
# Set PDK to this kit first. The kit's file takes its model, DRC and menu
# paths from $env(PDK), and a PDK naming another kit stops it at a missing
# file, which would skip the symbol paths below as well.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Look up cell and block symbols by bare name, ahead of the kit's
set tupra_root [file normalize [file dirname [info script]]]
set XSCHEM_LIBRARY_PATH "$tupra_root/views:$tupra_root/blocks/uwb_timing:$tupra_root/blocks/uwb_gate:$XSCHEM_LIBRARY_PATH"
