# LDO specification

# operating range
vin             {3.0V 3.6V}
iload           {0.1mA 10mA}
cload           100pF

# output and divider
vout            2.0V
vref            1.2V
r1              200k
r2              300k

# limits
dropout         200mV
ugf             1MHz
phase_margin    45deg
iq              30uA

# design targets, kept inside the limits
dropout_target  150mV
ugf_target      1.2MHz
pm_target       55deg
iq_stop         27uA
vin_headroom    1.9V
extraction      10%
