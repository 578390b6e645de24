# ---------------------------------------------------------------------------
# bias.py   generator of the nanoampere reference
# ---------------------------------------------------------------------------

from schematic import GND, VDD, inverter, mim, nmos, pmos, resistor, wire, main

PORTS = [("out", "IB1"), ("out", "IB2"), ("out", "RDY"), ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Threshold-referenced core
# ---------------------------------------------------------------------------

# The rhigh model takes l per segment, so R1 is 50 segments of 107.6 um
# joined by 49 bends, about 16 MOhm in all.
CORE_SEGMENT = "107.6e-6"
CORE_BENDS = 49

core = [
    nmos("M1", "X", "VR", GND, "0.15u", "0.13u",
         note="same device and current as the rung detectors, so tauN tracks R C"),
    resistor("R1", "VR", GND, "0.5e-6", CORE_SEGMENT, model="rhigh", bends=CORE_BENDS,
             note="about 16 MOhm sets IB = Vgs(M1) / R1 near 20 nA"),
    nmos("M2", "Y", "X", "VR", "0.3u", "1u", note="follower, size not critical"),
    pmos("MP2", "Y", "Y", VDD, "0.3u", "4u", note="long mirror pFETs for matching at 20 nA"),
    pmos("MP1", "X", "Y", VDD, "0.3u", "4u", note="as MP2"),
    mim("CX", "X", GND, "20e-6", note="holds X low on a supply ramp and sets the dominant pole"),
    mim("CY", "Y", VDD, "5e-6", note="keeps the pFETs off on a supply ramp"),
]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

outputs = [
    pmos("MP3", "Z", "Y", VDD, "0.3u", "4u", note="as MP2"),
    nmos("MZ", "Z", "Z", GND, "0.3u", "8u", note="long nFETs keep the sink mirror matched in weak inversion"),
    nmos("MO1", "IB1", "Z", GND, "0.3u", "8u", note="as MZ"),
    nmos("MO2", "IB2", "Z", GND, "0.3u", "8u", note="as MZ"),
]

# ---------------------------------------------------------------------------
# Start-up and ready flag
# ---------------------------------------------------------------------------

startup = [
    pmos("MP4", "S", "Y", VDD, "0.15u", "16u",
         note="an eighth of the core current, so CS outlasts the charge of CX"),
    mim("CS", "S", GND, "11.5e-6", note="about 0.2 pF, holds S low at power-up and times the start-up pulse"),
    nmos("MLEAK", "S", GND, GND, "0.15u", "1u", note="off-state leak returns S low if the core stops"),
    pmos("MPI1", "SB", "S", VDD, "1u", "0.5u",
         note="long devices limit the crowbar on slow S, threshold near half the rail"),
    nmos("MNI1", "SB", "S", GND, "0.15u", "4u", note="with MPI1"),
    pmos("MPF1", "SF", "Y", VDD, "0.3u", "4u", note="positive feedback, full core current into CS once SB falls"),
    pmos("MPF2", "S", "SB", "SF", "0.15u", "0.13u", note="minimum switch"),
    nmos("Mstart", "Y", "SB", GND, "0.15u", "2u", note="start-up device, pulls the mirror gate low"),
] + inverter("I2", "RDY", "SB", wn="0.15u", wp="0.3u", note="minimum inverter, drives RDY")

loads = [wire(f"CW{index}", net, "0.5f")
         for index, net in enumerate(["X", "VR", "Y", "Z", "S", "SB", "SF"], start=1)]

if __name__ == "__main__":
    sections = [("Threshold-referenced core", core), ("Outputs", outputs),
                ("Start-up and ready flag", startup), ("Estimated wire loads", loads)]
    main("bias", "nanoampere reference, start-up and ready flag", PORTS, sections, "bias.py")
