"""Layout of the resistor array."""
