"""Equations of the core's devices: the W3p40 PNP unit and one res_high_po segment."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_FIT = 27.0  # C, reference temperature of the fitted parameters


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius) + KELVIN) / CHARGE


# PNP UNIT

@dataclass
class Pnp:
    """VEB of one diode-connected unit against its emitter current.

    IE = IS(T) exp((VEB - RE IE) / (N VT)) / qb, with IS(T) = IS (T/T0)^(XTI/N) exp(EG (T/T0 - 1) / (N VT))
    and T0 at 27 C. qb = 1 + IE/IKF(T) is the start of high injection, which Q3 reaches at 10 uA a unit.
    IS takes the base current in, since the base returns to ground with the collector.
    """
    saturation: float        # IS at 27 C, A
    ideality: float          # N
    xti: float               # XTI
    gap: float               # EG, eV
    emitter_ohms: float      # RE
    knee: float              # IKF at 27 C, A
    knee_tc: float           # relative change of IKF a degree

    def saturation_at(self, celsius):
        ratio = (np.asarray(celsius) + KELVIN) / (T_FIT + KELVIN)
        thermal = thermal_voltage(celsius)
        return self.saturation * ratio ** (self.xti / self.ideality) * np.exp(
            self.gap * (ratio - 1) / (self.ideality * thermal))

    def veb(self, current, celsius):
        thermal = thermal_voltage(celsius)
        knee = self.knee * (1 + self.knee_tc * (np.asarray(celsius) - T_FIT))
        return (self.ideality * thermal * np.log(current / self.saturation_at(celsius) * (1 + current / knee))
                + self.emitter_ohms * current)

    @classmethod
    def fit(cls, currents, celsius, veb):
        """Least squares on VEB in volts over every current and temperature given."""
        currents, celsius, veb = (np.asarray(values, dtype=float) for values in (currents, celsius, veb))
        guess_is = np.median(currents * np.exp(-veb / thermal_voltage(celsius)))

        def unpack(values):
            return cls(np.exp(values[0]), *values[1:5], np.exp(values[5]), values[6])

        def residual(values):
            return unpack(values).veb(currents, celsius) - veb

        start = [np.log(guess_is), 1.0, 5.0, 1.12, 5.0, np.log(1e-4), -2e-3]
        result = least_squares(residual, start, x_scale="jac")
        if not result.success:
            raise ValueError(f"the PNP fit did not converge: {result.message}")
        return unpack(result.x), result.fun


# RESISTOR SEGMENT

@dataclass
class Segment:
    """One res_high_po segment: a body with tc1 and tc2 about 27 C, and a contact head of its own."""
    body: float              # ohm at 27 C
    tc1: float
    tc2: float
    head: float              # ohm at 27 C, both heads
    head_tc1: float

    def resistance(self, celsius):
        rise = np.asarray(celsius) - T_FIT
        return (self.body * (1 + self.tc1 * rise + self.tc2 * rise ** 2)
                + self.head * (1 + self.head_tc1 * rise))

    @classmethod
    def fit(cls, celsius, segment, double):
        """Body and head apart, from a segment and a body twice as long at every temperature."""
        celsius, segment, double = (np.asarray(values, dtype=float) for values in (celsius, segment, double))
        body = double - segment
        head = segment - body
        rise = celsius - T_FIT
        body_fit = np.polyfit(rise, body, 2)
        head_fit = np.polyfit(rise, head, 1)
        fitted = cls(body_fit[2], body_fit[1] / body_fit[2], body_fit[0] / body_fit[2], head_fit[1],
                     head_fit[0] / head_fit[1])
        return fitted, fitted.resistance(celsius) - segment


# PNP BASE CURRENT

@dataclass
class BaseShare:
    """Base current over emitter current of one unit, as the pnp run gives it at each temperature.

    The kit's reverse Early voltage (VAR 4.3 V) takes the unit's beta near 15 where VEB is 0.7 V,
    against its BF of 18.7, so the share is read from the simulation, not from BF.
    """
    temperatures: np.ndarray
    currents: np.ndarray     # emitter current of one unit, A
    shares: np.ndarray       # temperature by current

    def share(self, current, celsius):
        by_temperature = [np.interp(np.log(current), np.log(self.currents), row) for row in self.shares]
        return float(np.interp(celsius, self.temperatures, by_temperature))

    @classmethod
    def table(cls, currents, celsius, base):
        """From the pnp run's points: emitter currents, temperatures and base currents, one a point."""
        temperatures = np.unique(celsius)
        levels = np.unique(currents)
        shares = np.empty((len(temperatures), len(levels)))
        for row, temperature in enumerate(temperatures):
            for column, level in enumerate(levels):
                found = (celsius == temperature) & (currents == level)
                if found.sum() != 1:
                    raise ValueError(f"the pnp run has {found.sum()} points at {level:g} A and {temperature:g} C")
                shares[row, column] = base[found][0] / level
        return cls(temperatures, levels, shares)
