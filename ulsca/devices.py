"""Constants of the lv MOS devices for the hand checks of input capacitance and toggle power."""

import dataclasses

epsilon_oxide = 3.9 * 8.854e-12


@dataclasses.dataclass(frozen=True)
class Junction:
    per_unit: float
    built_in: float
    grading: float

    def charge_factor(self, swing):
        # large-signal capacitance over a reverse bias from 0 to swing, as a fraction of the zero-bias value
        exponent = 1 - self.grading
        return self.built_in / (exponent * swing) * ((1 + swing / self.built_in) ** exponent - 1)


@dataclasses.dataclass(frozen=True)
class Kind:
    electrical_oxide: float
    model_oxide: float
    overlap: float
    threshold: float
    bottom: Junction
    isolation: Junction
    gate_edge: Junction

    @property
    def oxide_capacitance(self):
        return epsilon_oxide / self.electrical_oxide


# The gate terms take the electrical oxide thickness and the overlap capacitance of the SG13G2 process specification
# rather than the model card's TOXO, TOXOVO and LOV. PSP adds poly depletion (NPO) and the offset of the inversion
# charge (QMC) to TOXO, so the kit's model simulates an inversion capacitance per area near 3.9 eps0 / TGOX and well
# below 3.9 eps0 / TOXO, most of all for the PMOS. Its gate-drain capacitance of an off device is likewise nearer
# CMILLERN and CMILLERP than TOXOVO and LOV give. The model's drain current, extrapolated linearly at low drain bias,
# meets the process specification's thresholds within 10 mV.
# Model card values are the typical ones of the kit's sg13g2_moslv_parm.lib (PSP 103.6), whose tt multipliers are 1.
kinds = {
    "sg13_lv_nmos": Kind(
        electrical_oxide=2.45e-9,                           # process specification TGOXNW
        model_oxide=2.2404e-9,                              # model card TOXO
        overlap=0.36e-9,                                    # process specification CMILLERN, F/m of width on each side
        threshold=0.50,                                     # process specification VTN10x013
        bottom=Junction(9.7636e-4, 0.70829, 0.31309),       # model card CJORBOT (F/m2), VBIRBOT, PBOT
        isolation=Junction(2.5279e-11, 0.79368, 0.27362),   # model card CJORSTI (F/m), VBIRSTI, PSTI
        gate_edge=Junction(3e-11, 2.0, 0.5424),             # model card CJORGAT (F/m), VBIRGAT, PGAT
    ),
    "sg13_lv_pmos": Kind(
        electrical_oxide=2.65e-9,                           # process specification TGOXPW
        model_oxide=1.9704e-9,                              # model card TOXO
        overlap=0.35e-9,                                    # process specification CMILLERP, F/m of width on each side
        threshold=0.47,                                     # process specification |VTP10x013|
        bottom=Junction(8.6306e-4, 0.7686, 0.3618),         # model card CJORBOT (F/m2), VBIRBOT, PBOT
        isolation=Junction(3.1915e-11, 1.7036, 0.2548),     # model card CJORSTI (F/m), VBIRSTI, PSTI
        gate_edge=Junction(2.7474e-11, 1.399, 0.6475),      # model card CJORGAT (F/m), VBIRGAT, PGAT
    ),
}

