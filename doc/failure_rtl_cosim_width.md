# Co-simulation ports wider than 32 bits

A co-simulated module with one output vector wider than 32 bits does not work in ngspice. With a 40-bit test port, the bits above bit 31 stayed at 0 whatever the logic drove, and neither ngspice nor Icarus printed a warning. With the loop control's 68 output bits in one vector, the run hung. The Icarus shim of `d_cosim` (`ivlng`) keeps each Verilog port as one 32-bit value, so it drops the upper bits of a wider port.

The wrapper `pll/kdc_cosim.sv` therefore carries its 68 output bits in three ports, `dout2` (4 bits), `dout1` and `dout0` (32 bits each). Keep every port of a co-simulated module at 32 bits or fewer. The shim takes the ports in their declaration order and maps the first net of the instance's list to the most significant bit of the first port, so you list the nets most significant bit first.

The test `tests/test_rtl_cosim.py` reads the tracking code and the error, which travel above bit 31, back through ngspice. It stops ngspice after two minutes, so a hung run fails the test.
