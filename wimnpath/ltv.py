"""LTV model of the 4-phase mixer-first receiver.

The analysis follows Wu, Low Noise RF CMOS Circuits and Systems for Wireless
Communications, Section 2.6.1, equations (2.34) to (2.53), with the folding
model of Figure 2.23 read with Section 2.7.2. Wu's closed forms take the
baseband impedance at the offset alone and put an ideal switch behind a fixed
resistance. Here the baseband impedance is taken at every LO harmonic plus and
minus the offset, and each switch is a conductance that varies over the LO
period, so the currents of (2.43) are solved on the harmonic grid of (2.44)
directly.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
PHASES = 4


class ModelError(Exception):
    pass


# SWITCHING FUNCTIONS

def ideal_switch_coefficients(harmonics, phases=PHASES, index=0):
    """sw_i[k] = (1/M) sinc(k pi / M) exp(-j 2 pi k i / M), equations (2.34) and (2.35).

    numpy's sinc is sin(pi x)/(pi x), so sinc(k pi / M) is np.sinc(k / M).
    """
    k = np.asarray(harmonics, dtype=float)
    return np.sinc(k / phases) / phases * np.exp(-2j * math.pi * k * index / phases)


def conductance_coefficients(conductance, orders):
    """Fourier coefficients g[p] of a conductance sampled evenly over one LO period.

    This is sw_i[k] of (2.35) scaled by the switch conductance, with the real
    pulse shape in place of the ideal one.
    """
    samples = np.asarray(conductance, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * orders + 2:
        raise ModelError(f"a conductance waveform needs at least {4 * orders + 2} samples, got {samples.shape}")
    spectrum = np.fft.fft(samples) / len(samples)
    index = np.arange(-2 * orders, 2 * orders + 1)
    return index, spectrum[index % len(samples)]


def ideal_conductance(resistance, points=4096, phases=PHASES, index=0):
    """Conductance of an ideal switch of on-resistance R, closed for one of M equal slots."""
    time = np.arange(points) / points
    start = index / phases
    closed = ((time - start) % 1.0) < 1.0 / phases
    return closed / resistance


# FIRST-ORDER FORMS

def input_impedance_first_order(switch_resistance, baseband_impedance_at_lo, phases=PHASES):
    """Zin = Rsw + (1/M) sinc^2(pi/M) Zbb(w + wLO), equation (2.36)."""
    return switch_resistance + np.sinc(1 / phases) ** 2 / phases * baseband_impedance_at_lo


def source_voltage(resistance, power):
    """Vin = 2 sqrt(Re(Zs) P), equation (2.37): the rms EMF for an available power P."""
    return 2 * math.sqrt(resistance * power)


def norton_current(emf, source_impedance, switch_resistance):
    """I_N = Vin / (Zs + Rsw), equation (2.41)."""
    return emf / (source_impedance + switch_resistance)


def folded_impedance(norton_impedance, harmonic, offset_index, phases=PHASES):
    """Z_N,BB[m, h] = Z_N((m + hM) wLO + dw) / (M |sw[m + hM]|^2), equation (2.48).

    norton_impedance is Z_N at that sideband.
    """
    order = harmonic + offset_index * phases
    weight = abs(ideal_switch_coefficients([order], phases)[0]) ** 2
    if weight == 0:
        return math.inf
    return norton_impedance / (phases * weight)


def baseband_current_folded(norton_current_at_m, baseband_impedance, norton_impedances, harmonic, phases=PHASES):
    """Baseband current from the RF current near the m-th harmonic, equation (2.47).

    norton_impedances maps each h to Z_N((m + hM) wLO + dw), so that the
    sum and the parallel bus of (2.47) run over the harmonics given.
    """
    folded = {h: folded_impedance(z, harmonic, h, phases) for h, z in norton_impedances.items()}
    bus = 1 / baseband_impedance + sum(1 / z for z in folded.values() if np.isfinite(z))
    parallel = 1 / bus
    share = sum(parallel / z for z in folded.values() if np.isfinite(z))
    sw = ideal_switch_coefficients([harmonic], phases)[0]
    return sw * norton_current_at_m * (1 - share)


# TIA

def tia_input_impedance(s, gm, rf, cf, cl, cin=0.0):
    """Zbb(s) of the TIA, equation (2.50)."""
    core = (s * (cf + cl) + 1 / rf) / ((s * cl + gm) * (s * cf + 1 / rf))
    if cin == 0:
        return core
    return 1 / (1 / core + s * cin)


def tia_output(s, gm, rf, cf, cl, folded_current, folded_impedance_value):
    """Vout of the TIA driven by a Norton source, equation (2.51)."""
    numerator = s * cf + 1 / rf - gm
    denominator = (s * (cf + cl) + 1 / rf) / folded_impedance_value + (s * cl + gm) * (s * cf + 1 / rf)
    return numerator / denominator * folded_current


def tia_input_impedance_at_blocker(omega, gm, cf, cl):
    """Zbb(j dw_b) with Cf dominating Rf, equation (2.52)."""
    return (cf + cl) / cf / (1j * omega * cl + gm)


def tia_output_at_blocker(omega, gm, cf, cl, folded_current):
    """Vout(j dw_b) of a matched front end, equation (2.53)."""
    return (1j * omega * cf - gm) / (1j * omega * (2 * cf + cl) * gm - omega ** 2 * cl * cf) * folded_current


# HARMONIC SOLUTION

class Receiver:
    """The 4-phase mixer-first receiver on a grid of LO sidebands.

    conductances: four waveforms, one LO period each, for the 0, 90, 180 and
    270 degree switches. differential(w) and common(w) give the TIA's
    differential input impedance (between its inputs) and the common-mode
    impedance of one input. transimpedance(w) gives the differential output
    for a differential input current. The RF side is the source resistance,
    the capacitance at rf_in, the DC block and the capacitance of the switch
    node. Each baseband node also carries the capacitance of the core.
    """

    def __init__(self, conductances, differential, common, transimpedance, f_lo, source_resistance=50.0,
                 c_rf_in=0.0, c_block=None, c_switch_node=0.0, c_baseband=0.0, orders=31,
                 tia_noise=None, device_temperature=T_REFERENCE):
        if len(conductances) != PHASES:
            raise ModelError(f"the model needs {PHASES} switch waveforms, got {len(conductances)}")
        self.f_lo = f_lo
        self.orders = orders
        self.sidebands = np.arange(-orders, orders + 1)
        self.differential = differential
        self.common = common
        self.transimpedance = transimpedance
        self.source_resistance = source_resistance
        self.c_rf_in = c_rf_in
        self.c_block = c_block
        self.c_switch_node = c_switch_node
        self.c_baseband = c_baseband
        self.tia_noise = tia_noise
        self.device_temperature = device_temperature
        self.gammas = [self._toeplitz(waveform) for waveform in conductances]

    # CONDUCTANCE MATRICES
    def _toeplitz(self, waveform):
        """Gamma[n, m] = g[n - m], the switch current of (2.43) on the sideband grid."""
        index, values = conductance_coefficients(waveform, self.orders)
        difference = self.sidebands[:, None] - self.sidebands[None, :]
        return values[difference + 2 * self.orders]

    def _pair_impedance(self, omega):
        """Node impedances of one TIA's two inputs: v0 = a i0 + b i180, v180 = b i0 + a i180."""
        zd = self.differential(omega)
        zc = self.common(omega)
        a = zc / 2 + zd / 4
        b = zc / 2 - zd / 4
        if self.c_baseband:
            y = np.linalg.inv(np.array([[a, b], [b, a]])) + 1j * omega * self.c_baseband * np.eye(2)
            z = np.linalg.inv(y)
            return z[0, 0], z[0, 1]
        return a, b

    def system(self, offset, c_extra=0.0):
        """The linear system A x = b of (2.43) and (2.44) with unknowns V(rf_in), V(rf), I0..I3.

        Rows: KCL at rf_in, KCL at rf, then each switch current
        I_k = Gamma_k (V_rf - V_k) with V_k from the TIA that it feeds.
        """
        size = len(self.sidebands)
        omega = 2 * math.pi * (offset + self.sidebands * self.f_lo)
        jw = 1j * omega
        pairs = np.array([self._pair_impedance(w) for w in omega])
        a_node, b_node = pairs[:, 0], pairs[:, 1]
        matrix = np.zeros((6 * size, 6 * size), dtype=complex)
        block = lambda row, col: (slice(row * size, (row + 1) * size), slice(col * size, (col + 1) * size))
        diagonal = np.diag

        # rf_in: source resistance, pad and core capacitance, DC block
        y_block = jw * self.c_block
        matrix[block(0, 0)] = diagonal(1 / self.source_resistance + jw * (self.c_rf_in + c_extra) + y_block)
        matrix[block(0, 1)] = diagonal(-y_block)

        # rf: DC block, switch node capacitance, the four switch currents
        matrix[block(1, 0)] = diagonal(-y_block)
        matrix[block(1, 1)] = diagonal(y_block + jw * self.c_switch_node)
        for phase in range(PHASES):
            matrix[block(1, 2 + phase)] = np.eye(size)

        # switches: I_k - Gamma_k V_rf + Gamma_k (a I_k + b I_partner) = 0
        for phase in range(PHASES):
            partner = (phase + 2) % PHASES
            gamma = self.gammas[phase]
            matrix[block(2 + phase, 1)] = -gamma
            matrix[block(2 + phase, 2 + phase)] = np.eye(size) + gamma @ diagonal(a_node)
            matrix[block(2 + phase, 2 + partner)] = gamma @ diagonal(b_node)
        return matrix

    def _centre(self):
        return int(np.flatnonzero(self.sidebands == 0)[0])

    def _output_row(self, offset, channel):
        """Output of a channel at the offset: Zt(dw) (I_k[0] - I_partner[0]) / 2."""
        size = len(self.sidebands)
        first = 0 if channel == "i" else 1
        row = np.zeros(6 * size, dtype=complex)
        zt = self.transimpedance(2 * math.pi * offset)
        row[(2 + first) * size + self._centre()] = zt / 2
        row[(2 + first + 2) * size + self._centre()] = -zt / 2
        return row

    def solve_tone(self, offset, c_extra=0.0):
        """Response to a unit EMF phasor at f_LO + offset (sideband +1)."""
        size = len(self.sidebands)
        matrix = self.system(offset, c_extra)
        excitation = np.zeros(6 * size, dtype=complex)
        upper = self._centre() + 1
        excitation[upper] = 1 / self.source_resistance
        state = np.linalg.solve(matrix, excitation)
        v_in = state[upper]
        port_current = (1 - v_in) / self.source_resistance
        outputs = {channel: self._output_row(offset, channel) @ state for channel in ("i", "q")}
        return {"zin": v_in / port_current, "i": outputs["i"], "q": outputs["q"]}

    # FIGURES
    def gain(self, offset, c_extra=0.0):
        """Voltage gain of each channel from the available source voltage (EMF/2) to its output.

        A real tone E cos(wt) puts E/2 on the sideband +1, so the output of a
        unit phasor there is half the output per volt of EMF. Its ratio to EMF/2
        is therefore twice that output.
        """
        result = self.solve_tone(offset, c_extra)
        return {channel: 2 * abs(result[channel]) for channel in ("i", "q")}

    def input_impedance(self, offset=1e3, c_extra=0.0):
        return self.solve_tone(offset, c_extra)["zin"]

    def noise(self, offset, channel="i"):
        """Output noise density of a channel at the offset, split by source, in V^2/Hz.

        Every source is folded by the same harmonic solution (Figure 2.23):
        - the source resistance at every sideband, uncorrelated between sidebands,
          at the reference temperature of 290 K;
        - each switch as a current 4kT g(t) across it at the device temperature,
          whose sidebands are correlated by the Fourier coefficients of g;
        - the TIA's input noise voltage and current at the offset only.
        """
        size = len(self.sidebands)
        matrix = self.system(offset)
        output = self._output_row(offset, channel)
        adjoint = np.linalg.solve(matrix.T, output)
        four_kt_source = 4 * BOLTZMANN * T_REFERENCE
        four_kt = 4 * BOLTZMANN * self.device_temperature
        centre = self._centre()

        # source resistance: a voltage in series, entering rf_in as v/Rs
        transfer = adjoint[:size] / self.source_resistance
        source = four_kt_source * self.source_resistance * np.abs(transfer) ** 2
        fundamental = float(source[centre + 1] + source[centre - 1])

        # switches: a current from rf into bb_k enters row k as +i
        switches = 0.0
        for phase in range(PHASES):
            weights = adjoint[(2 + phase) * size:(3 + phase) * size]
            correlation = four_kt * self.gammas[phase]
            switches += float(np.real(weights @ correlation @ np.conj(weights)))

        # TIA: voltage en in series with the input pair, current in across it
        tia = 0.0
        if self.tia_noise is not None:
            first = 0 if channel == "i" else 1
            partner = first + 2
            voltage_density, current_density = self.tia_noise(2 * math.pi * offset)
            gamma_first = self.gammas[first][:, centre]
            gamma_partner = self.gammas[partner][:, centre]
            zd = self.differential(2 * math.pi * offset)
            zt = self.transimpedance(2 * math.pi * offset)
            weights_first = adjoint[(2 + first) * size:(3 + first) * size]
            weights_partner = adjoint[(2 + partner) * size:(3 + partner) * size]
            # The node voltages carry +/- en/2 and +/- Zd in/2, and each enters
            # the switch rows through -Gamma_k.
            response_en = -(weights_first @ gamma_first) * 0.5 + (weights_partner @ gamma_partner) * 0.5
            response_in = response_en * zd + zt
            tia = float(abs(response_en) ** 2 * voltage_density + abs(response_in) ** 2 * current_density)

        total = float(np.sum(source)) + switches + tia
        return {"total": total, "source": float(np.sum(source)), "source_fundamental": fundamental,
                "switches": switches, "tia": tia}

    def noise_figure_db(self, offset, channel="i"):
        """Noise figure against the source noise on the wanted sidebands f_LO +/- offset.

        Both sidebands count as signal, as in a zero-IF receiver whose wanted
        channel lies on both sides of the LO.
        """
        parts = self.noise(offset, channel)
        if parts["source_fundamental"] <= 0:
            raise ModelError("the source noise on the wanted sidebands does not reach the output")
        return 10 * math.log10(parts["total"] / parts["source_fundamental"])


# TIA NOISE FROM TWO SOURCE RESISTANCES

def tia_noise_densities(output_low, output_high, r_low, r_high, differential, transimpedance):
    """en^2 and in^2 of the TIA from its output noise with two noiseless source resistances.

    Each reading is S = |Zt|^2 (en^2 + in^2 R^2) / |R + Zd|^2, so two readings
    give both densities. Values in V^2/Hz and A^2/Hz, at one frequency.
    """
    scale_low = abs(r_low + differential) ** 2 / abs(transimpedance) ** 2
    scale_high = abs(r_high + differential) ** 2 / abs(transimpedance) ** 2
    matrix = np.array([[1.0, r_low ** 2], [1.0, r_high ** 2]])
    values = np.array([output_low * scale_low, output_high * scale_high])
    voltage, current = np.linalg.solve(matrix, values)
    if voltage < 0 or current < 0:
        raise ModelError(f"the two noise readings give a negative density (en^2 {voltage:.3g}, in^2 {current:.3g})")
    return float(voltage), float(current)
