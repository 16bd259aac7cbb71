"""Constants and the thermal voltage."""

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def four_kt(temp_c):
    return 4 * BOLTZMANN * (temp_c + ZERO_CELSIUS)
