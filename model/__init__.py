"""REAPIA's Python model: the chopped, capacitively coupled loop from its equations,
with every parameter measured by block simulations at the corner or read from
the netlist that the sign-off supplies."""
