# Trim register: two shifts per clock

Code 37 read back as 51, because each clock edge shifted the register twice. The adc_bridge had a band between in_low and in_high that gives an unknown state, and Icarus counts both 0 to x and x to 1 as rising edges. The input bridges now use one threshold at half the supply, so no input passes through x.
