# ---------------------------------------------------------------------------
# deadtime.py   generator of the dead time and strobe cell
# ---------------------------------------------------------------------------

from schematic import GND, VDD, mim, nmos, pmos, resistor, wire, main

PORTS = [("in", "NON"), ("in", "PON"), ("in", "GN_SENSE"), ("in", "GP_SENSE"),
         ("out", "NDRV"), ("out", "PDRV"), ("out", "STROBE"), ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Chosen sizes
# ---------------------------------------------------------------------------

DEAD_LENGTH    = "28.5e-6"    # rppd, with DEAD_SIDE the dead time
DEAD_SIDE      = "5e-6"
DELAY_LENGTH   = "51e-6"      # rppd, with DELAY_SIDE the strobe delay
DELAY_SIDE     = "6e-6"
WIDTH_LENGTH   = "90e-6"      # rppd, with WIDTH_SIDE the strobe width
WIDTH_SIDE     = "9.3e-6"
RAMP_WIDTH     = "0.5e-6"

# ---------------------------------------------------------------------------
# Gate sensing
# ---------------------------------------------------------------------------

sense = [
    pmos("M1", "GN_LOW", "GN_SENSE", VDD, "1u", "0.13u", note="p twice n, trips near half rail"),
    nmos("M2", "GN_LOW", "GN_SENSE", GND, "0.5u", "0.13u", note="p twice n, trips near half rail"),
    pmos("M3", "GP_ON", "GP_SENSE", VDD, "1u", "0.13u", note="strong p, high threshold"),
    nmos("M4", "GP_ON", "GP_SENSE", GND, "0.15u", "0.3u", note="weak n, high threshold"),
]

# ---------------------------------------------------------------------------
# nFET interlock
# ---------------------------------------------------------------------------

ngate = [
    pmos("M5", "NON_N", "NON", VDD, "0.6u", "0.13u", note="minimum logic"),
    nmos("M6", "NON_N", "NON", GND, "0.3u", "0.13u", note="minimum logic"),
    pmos("M7", "ND1", "NON_N", VDD, "1.2u", "0.13u", note="NOR2 p, drives the driver input"),
    pmos("M8", "NDRV", "GP_ON", "ND1", "1.2u", "0.13u", note="NOR2 p, drives the driver input"),
    nmos("M9", "NDRV", "NON_N", GND, "0.5u", "0.13u", note="NOR2 n"),
    nmos("M10", "NDRV", "GP_ON", GND, "0.5u", "0.13u", note="NOR2 n"),
]

# ---------------------------------------------------------------------------
# pFET interlock and dead time
# ---------------------------------------------------------------------------

pgate = [
    resistor("R1", "GN_LOW", "GN_RAMP", RAMP_WIDTH, DEAD_LENGTH, note="rppd 15 kOhm, with C1 most of the dead time"),
    mim("C1", "GN_RAMP", GND, DEAD_SIDE, note="MIM 38 fF, with R1 most of the dead time"),
    pmos("M11", "GN_RAMP_N", "GN_RAMP", VDD, "0.6u", "0.5u", note="long L limits crowbar on the ramp"),
    nmos("M12", "GN_RAMP_N", "GN_RAMP", GND, "0.3u", "0.5u", note="long L limits crowbar on the ramp"),
    pmos("M13", "PON_N", "PON", VDD, "0.6u", "0.13u", note="minimum logic"),
    nmos("M14", "PON_N", "PON", GND, "0.3u", "0.13u", note="minimum logic"),
    pmos("M15", "PD1", "PON_N", VDD, "1.2u", "0.13u", note="NOR2 p, drives the driver input"),
    pmos("M16", "PDRV", "GN_RAMP_N", "PD1", "1.2u", "0.13u", note="NOR2 p, drives the driver input"),
    nmos("M17", "PDRV", "PON_N", GND, "0.5u", "0.13u", note="NOR2 n"),
    nmos("M18", "PDRV", "GN_RAMP_N", GND, "0.5u", "0.13u", note="NOR2 n"),
]

# ---------------------------------------------------------------------------
# Strobe pulse
# ---------------------------------------------------------------------------

strobe = [
    pmos("M21", "DELAY_DRIVE", "GP_ON", VDD, "1u", "0.13u", note="low resistance next to R2"),
    nmos("M22", "DELAY_DRIVE", "GP_ON", GND, "0.5u", "0.13u", note="low resistance next to R2"),
    resistor("R2", "DELAY_DRIVE", "DELAY_RAMP", RAMP_WIDTH, DELAY_LENGTH,
             note="rppd 26 kOhm, with C2 the strobe delay"),
    mim("C2", "DELAY_RAMP", GND, DELAY_SIDE, note="MIM 54 fF, with R2 the strobe delay"),
    pmos("M23", "OPEN_N", "DELAY_RAMP", VDD, "0.6u", "0.5u", note="long L limits crowbar on the ramp"),
    nmos("M24", "OPEN_N", "DELAY_RAMP", GND, "0.3u", "0.5u", note="long L limits crowbar on the ramp"),
    pmos("M25", "WIDTH_DRIVE", "OPEN_N", VDD, "1u", "0.13u", note="low resistance next to R3"),
    nmos("M26", "WIDTH_DRIVE", "OPEN_N", GND, "0.5u", "0.13u", note="low resistance next to R3"),
    resistor("R3", "WIDTH_DRIVE", "WIDTH_RAMP", RAMP_WIDTH, WIDTH_LENGTH,
             note="rppd 46 kOhm, with C3 the strobe width"),
    mim("C3", "WIDTH_RAMP", GND, WIDTH_SIDE, note="MIM 130 fF, with R3 the strobe width"),
    pmos("M27", "CLOSE_N", "WIDTH_RAMP", VDD, "0.6u", "0.5u", note="long L limits crowbar on the ramp"),
    nmos("M28", "CLOSE_N", "WIDTH_RAMP", GND, "0.3u", "0.5u", note="long L limits crowbar on the ramp"),
    pmos("M29", "CLOSE", "CLOSE_N", VDD, "0.6u", "0.13u", note="minimum logic"),
    nmos("M30", "CLOSE", "CLOSE_N", GND, "0.3u", "0.13u", note="minimum logic"),
    pmos("M31", "SP1", "OPEN_N", VDD, "1.2u", "0.13u", note="NOR2 p, series"),
    pmos("M32", "STROBE_RAW", "CLOSE", "SP1", "1.2u", "0.13u", note="NOR2 p, series"),
    nmos("M33", "STROBE_RAW", "OPEN_N", GND, "0.3u", "0.13u", note="NOR2 n"),
    nmos("M34", "STROBE_RAW", "CLOSE", GND, "0.3u", "0.13u", note="NOR2 n"),
    pmos("M35", "STROBE_N", "STROBE_RAW", VDD, "1u", "0.13u", note="buffer, taper 3"),
    nmos("M36", "STROBE_N", "STROBE_RAW", GND, "0.5u", "0.13u", note="buffer, taper 3"),
    pmos("M37", "STROBE", "STROBE_N", VDD, "3u", "0.13u", note="drives the comparator clock inputs"),
    nmos("M38", "STROBE", "STROBE_N", GND, "1.5u", "0.13u", note="drives the comparator clock inputs"),
]

INTERNAL = ["GN_LOW", "GP_ON", "NON_N", "ND1", "GN_RAMP", "GN_RAMP_N", "PON_N", "PD1",
            "DELAY_DRIVE", "DELAY_RAMP", "OPEN_N", "WIDTH_DRIVE", "WIDTH_RAMP",
            "CLOSE_N", "CLOSE", "SP1", "STROBE_RAW", "STROBE_N"]
loads = ([wire(f"CW{index}", net, "0.5f") for index, net in enumerate(INTERNAL, start=1)]
         + [wire(f"CW{len(INTERNAL) + index}", net, "1f")
            for index, net in enumerate(["NDRV", "PDRV", "STROBE"], start=1)])

if __name__ == "__main__":
    sections = [("Gate sensing", sense), ("nFET interlock", ngate), ("pFET interlock and dead time", pgate),
                ("Strobe pulse", strobe), ("Estimated wire loads", loads)]
    main("deadtime", "dead time, gate interlock and comparator strobe", PORTS, sections,
          "deadtime.py")
