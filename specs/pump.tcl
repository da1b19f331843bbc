# Charge-pump doubler specification

# operating range
vdd             {1.62V 1.98V}
fclk            10MHz
iload           {0A 50uA}
cload           100pF

# limits
droop           400mV
ripple          40mV

# design targets, kept inside the limits
droop_target    300mV
ripple_target   30mV
switch_margin   100mV
settling        5%
