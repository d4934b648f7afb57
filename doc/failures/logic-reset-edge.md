# Trim register: reset missed from power-up

With rst_n held low from time 0, the register stayed unknown until the shift filled it, and the outputs read 0.9 V after the first clock. Icarus starts every d_cosim input at 0 without an event, so the asynchronous reset never sees a falling edge. The load sequence now lets rst_n rise with the supply and asserts it once the supply is up.
