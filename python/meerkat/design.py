"""Hand design equations for sizing by gm/ID.

Units are SI (A, V, S, ohm, F, Hz) except widths and lengths, which are in um.
"""

import math

BOLTZMANN = 1.380649e-23

# Pelgrom threshold coefficients of the sg13_hv devices (V um)
A_VT_NMOS = 7e-3
A_VT_PMOS = 4.5e-3

# Long-channel channel-noise factor in saturation. In weak inversion it is n/2, about 0.65,
# so 2/3 holds across the gm/ID range; pass gamma=1 for a pessimistic short-channel estimate.
GAMMA = 2 / 3


# Sizing

def width(i_d, id_per_um):
    """W = I_D / (I_D/W), in um for a current density in A/um."""
    return i_d / id_per_um


def gm(gm_id, i_d):
    """gm = (gm/ID) I_D."""
    return gm_id * i_d


def drain_resistance(gm_gds, gm):
    """ro = (gm/gds) / gm."""
    return gm_gds / gm


def intrinsic_gain(gm_id, early_voltage):
    """A0 = gm ro = (gm/ID) V_A, with V_A = I_D / gds."""
    return gm_id * early_voltage


# Gain

def parallel(*resistances):
    """R1 || R2 || ..."""
    return 1 / sum(1 / r for r in resistances)


def cascode_resistance(gm, ro, r_source):
    """Resistance into a cascode drain: ro + R_S + gm ro R_S (body effect left out)."""
    return ro + r_source + gm * ro * r_source


def folded_cascode_rout(gm_n, ro_n, r_source_n, gm_p, ro_p, r_source_p):
    """R_out = (gm_n ro_n R_Sn) || (gm_p ro_p R_Sp), each side a cascode over its own source resistance.

    On the folded side R_S is the current source's ro in parallel with the input devices' ro.
    """
    return parallel(
        cascode_resistance(gm_n, ro_n, r_source_n),
        cascode_resistance(gm_p, ro_p, r_source_p),
    )


def two_stage_gain(gm_in, r_out1, gm_out, r_out2, r_load=math.inf):
    """A = gm_in R_out1 * gm_out (R_out2 || R_L), folded cascode into the output stage."""
    return gm_in * r_out1 * gm_out * parallel(r_out2, r_load)


def db(gain):
    """20 log10 of a voltage gain."""
    return 20 * math.log10(gain)


# Frequency response

def unity_gain_frequency(gm_in, c_c):
    """f_u = gm_in / (2 pi Cc)."""
    return gm_in / (2 * math.pi * c_c)


def load_pole(gm_out, c_load):
    """p2 = gm_out / (2 pi C_L), the output pole once Cc has split the poles."""
    return gm_out / (2 * math.pi * c_load)


def folding_pole(gm, c_node):
    """p = gm / (2 pi C_node) at a folding node, gm being the cascode device's."""
    return gm / (2 * math.pi * c_node)


def phase_margin(f_u, poles, rhp_zeros=()):
    """PM = 90 - sum(atan(f_u / p_i)) - sum(atan(f_u / z_j)) in degrees.

    poles are the non-dominant poles and rhp_zeros any right-half-plane zeros, in Hz.
    """
    lag = sum(math.atan(f_u / p) for p in poles) + sum(math.atan(f_u / z) for z in rhp_zeros)
    return 90 - math.degrees(lag)


# Noise

def input_noise_density(gm_in, gm_loads=(), gamma=GAMMA, temp_k=300.15):
    """Input-referred thermal noise of a differential stage in V/sqrt(Hz).

    v_n^2 = 2 * 4kT gamma / gm_in * (1 + sum(gm_load) / gm_in), the factor 2 counting both halves.
    gm_loads are the devices on one half whose drain noise reaches the output node (current sources,
    mirror devices), each adding 4kT gamma gm_load.
    """
    psd = 2 * 4 * BOLTZMANN * temp_k * gamma / gm_in * (1 + sum(gm_loads) / gm_in)
    return math.sqrt(psd)


# Headroom

def vdsat(gm_id):
    """V_DSsat ~ 2 / (gm/ID), a square-law figure that is pessimistic towards weak inversion."""
    return 2 / gm_id


def stack_margin(supply, gm_ids, drops=()):
    """Supply left over after a stack: V_DD - sum(2 / (gm/ID)_i) - sum(other drops such as VGS)."""
    return supply - sum(vdsat(value) for value in gm_ids) - sum(drops)


# Offset

def vt_mismatch(a_vt, w, l):
    """sigma(dVT) = A_VT / sqrt(W L) of a matched pair, A_VT in V um and W, L in um."""
    return a_vt / math.sqrt(w * l)


def offset_sigma(sigma_in, loads=()):
    """Input-referred offset sigma: sqrt(sigma_in^2 + sum(((gm_i / gm_in) sigma_i)^2)).

    loads holds (sigma_i, gm_i / gm_in) for every other matched pair whose mismatch current
    reaches the output node, such as the folding current sources and the mirror.
    """
    return math.sqrt(sigma_in ** 2 + sum((ratio * sigma) ** 2 for sigma, ratio in loads))
