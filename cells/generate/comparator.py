# ---------------------------------------------------------------------------
# comparator.py   generator of the strobed comparator
# ---------------------------------------------------------------------------

from schematic import GND, VDD, mim, nmos, pmos, resistor, wire, main

PORTS = [("in", "INP"), ("in", "INN"), ("in", "STROBE"), ("in", "RESET"),
         ("out", "EARLY"), ("out", "DONE"), ("inout", "VDDC"), ("inout", "VSS")]

# ---------------------------------------------------------------------------
# Chosen sizes
# ---------------------------------------------------------------------------

AMP_LOAD_LENGTH   = "10e-6"     # rhigh, first stage
AMP2_LOAD_LENGTH  = "8e-6"      # rhigh, second stage
AMP2_TAIL_WIDTH   = "0.3u"
SLOW_LENGTH       = "1.5u"      # latch clock and deadline inverters
SETTLE_SIDE       = "6u"        # MIM, preamplifier settling
DEADLINE_SIDE     = "4u"        # MIM, decision deadline

# ---------------------------------------------------------------------------
# Preamplifier
# ---------------------------------------------------------------------------

preamp = [
    nmos("M1", "AMP_TAIL", "STROBE", GND, "0.3u", "2u", note="long L sets about 20 uA"),
    nmos("M2", "AMP_A", "INP", "AMP_TAIL", "16u", "1u", ng=4, note="weak inversion, 16 um2 a side"),
    nmos("M3", "AMP_B", "INN", "AMP_TAIL", "16u", "1u", ng=4, note="matches M2"),
    resistor("R1", VDD, "AMP_A", "0.5e-6", AMP_LOAD_LENGTH, model="rhigh", note="rhigh 30 kOhm, about 0.3 V drop"),
    resistor("R2", VDD, "AMP_B", "0.5e-6", AMP_LOAD_LENGTH, model="rhigh", note="matches R1"),
    nmos("M63", "AMP2_TAIL", "STROBE", GND, AMP2_TAIL_WIDTH, "1u", note="long L sets the second stage current"),
    nmos("M64", "AMP2_A", "AMP_A", "AMP2_TAIL", "4u", "1u", ng=2, note="its offset is divided by the first gain"),
    nmos("M65", "AMP2_B", "AMP_B", "AMP2_TAIL", "4u", "1u", ng=2, note="matches M64"),
    resistor("R3", VDD, "AMP2_A", "0.5e-6", AMP2_LOAD_LENGTH, model="rhigh", note="rhigh 24 kOhm"),
    resistor("R4", VDD, "AMP2_B", "0.5e-6", AMP2_LOAD_LENGTH, model="rhigh", note="matches R3"),
]

# ---------------------------------------------------------------------------
# Latch clock and deadline
# ---------------------------------------------------------------------------

# Latch clock and deadline share one slow chain
window = [
    pmos("M4", "W1", "STROBE", VDD, "0.6u", SLOW_LENGTH, note="L 1.5 um, slow on purpose"),
    nmos("M5", "W1", "STROBE", GND, "0.3u", SLOW_LENGTH, note="L 1.5 um, slow on purpose"),
    mim("C1", "W1", GND, SETTLE_SIDE, note="MIM 54 fF, preamplifier settling time"),
    pmos("M6", "LATCH_CLOCK", "W1", VDD, "2u", "0.13u", note="drives the latch clock"),
    nmos("M7", "LATCH_CLOCK", "W1", GND, "1u", "0.13u", note="drives the latch clock"),
    pmos("M8", "W3", "LATCH_CLOCK", VDD, "0.6u", SLOW_LENGTH, note="L 1.5 um, slow on purpose"),
    nmos("M9", "W3", "LATCH_CLOCK", GND, "0.3u", SLOW_LENGTH, note="L 1.5 um, slow on purpose"),
    mim("C2", "W3", GND, DEADLINE_SIDE, note="MIM 24 fF, decision deadline"),
    pmos("M10", "CLOSED", "W3", VDD, "0.6u", "0.13u", note="drives two set gates"),
    nmos("M11", "CLOSED", "W3", GND, "0.3u", "0.13u", note="drives two set gates"),
]

# ---------------------------------------------------------------------------
# StrongARM latch
# ---------------------------------------------------------------------------

latch = [
    nmos("M12", "TAIL", "LATCH_CLOCK", GND, "2u", "0.13u", ng=2, note="short L for a fast start"),
    nmos("M13", "DA", "AMP2_A", "TAIL", "2u", "0.5u", note="offset divided by the preamplifier gain"),
    nmos("M14", "DB", "AMP2_B", "TAIL", "2u", "0.5u", note="matches M13"),
    nmos("M15", "OA", "OB", "DA", "2u", "0.3u", note="latch n"),
    nmos("M16", "OB", "OA", "DB", "2u", "0.3u", note="matches M15"),
    pmos("M17", "OA", "OB", VDD, "2u", "0.3u", note="latch p"),
    pmos("M18", "OB", "OA", VDD, "2u", "0.3u", note="matches M17"),
    pmos("M19", "OA", "LATCH_CLOCK", VDD, "0.5u", "0.13u", note="precharge"),
    pmos("M20", "OB", "LATCH_CLOCK", VDD, "0.5u", "0.13u", note="matches M19"),
    pmos("M21", "DA", "LATCH_CLOCK", VDD, "0.5u", "0.13u", note="precharge of DA clears memory"),
    pmos("M22", "DB", "LATCH_CLOCK", VDD, "0.5u", "0.13u", note="matches M21"),
]

# ---------------------------------------------------------------------------
# Resolution detector
# ---------------------------------------------------------------------------

# SETA needs OA resolved low and OB resolved high before CLOSED rises.
detector = [
    pmos("M23", "HA", "OA", VDD, "1u", "0.13u", note="wide p sets a high threshold"),
    nmos("M24", "HA", "OA", GND, "0.15u", "0.5u", note="weak n sets a high threshold"),
    pmos("M25", "HB", "OB", VDD, "1u", "0.13u", note="matches M23"),
    nmos("M26", "HB", "OB", GND, "0.15u", "0.5u", note="matches M24"),
    pmos("M27", "SA1", "OA", VDD, "0.5u", "0.13u", note="series p, low threshold on OA"),
    pmos("M28", "SA2", "HB", "SA1", "0.5u", "0.13u", note="series p"),
    pmos("M29", "SETA", "CLOSED", "SA2", "0.5u", "0.13u", note="series p"),
    nmos("M30", "SETA", "OA", GND, "0.5u", "0.13u", note="strong n, low threshold on OA"),
    nmos("M31", "SETA", "HB", GND, "0.3u", "0.13u", note="minimum logic"),
    nmos("M32", "SETA", "CLOSED", GND, "0.3u", "0.13u", note="minimum logic"),
    pmos("M33", "SB1", "OB", VDD, "0.5u", "0.13u", note="matches M27"),
    pmos("M34", "SB2", "HA", "SB1", "0.5u", "0.13u", note="matches M28"),
    pmos("M35", "SETB", "CLOSED", "SB2", "0.5u", "0.13u", note="matches M29"),
    nmos("M36", "SETB", "OB", GND, "0.5u", "0.13u", note="matches M30"),
    nmos("M37", "SETB", "HA", GND, "0.3u", "0.13u", note="matches M31"),
    nmos("M38", "SETB", "CLOSED", GND, "0.3u", "0.13u", note="matches M32"),
]

# ---------------------------------------------------------------------------
# Result latches
# ---------------------------------------------------------------------------

results = [
    pmos("M39", "QA1", "RESET", VDD, "0.6u", "0.13u", note="NOR2 p, series"),
    pmos("M40", "QA", "QAB", "QA1", "0.6u", "0.13u", note="NOR2 p, series"),
    nmos("M41", "QA", "RESET", GND, "0.3u", "0.13u", note="minimum logic"),
    nmos("M42", "QA", "QAB", GND, "0.3u", "0.13u", note="minimum logic"),
    pmos("M43", "QAB1", "SETA", VDD, "0.6u", "0.13u", note="NOR2 p, series"),
    pmos("M44", "QAB", "QA", "QAB1", "0.6u", "0.13u", note="NOR2 p, series"),
    nmos("M45", "QAB", "SETA", GND, "0.3u", "0.13u", note="minimum logic"),
    nmos("M46", "QAB", "QA", GND, "0.3u", "0.13u", note="minimum logic"),
    pmos("M47", "QB1", "RESET", VDD, "0.6u", "0.13u", note="matches M39"),
    pmos("M48", "QB", "QBB", "QB1", "0.6u", "0.13u", note="matches M40"),
    nmos("M49", "QB", "RESET", GND, "0.3u", "0.13u", note="matches M41"),
    nmos("M50", "QB", "QBB", GND, "0.3u", "0.13u", note="matches M42"),
    pmos("M51", "QBB1", "SETB", VDD, "0.6u", "0.13u", note="matches M43"),
    pmos("M52", "QBB", "QB", "QBB1", "0.6u", "0.13u", note="matches M44"),
    nmos("M53", "QBB", "SETB", GND, "0.3u", "0.13u", note="matches M45"),
    nmos("M54", "QBB", "QB", GND, "0.3u", "0.13u", note="matches M46"),
]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

outputs = [
    pmos("M55", "EARLY", "QAB", VDD, "1u", "0.13u", note="drives about 10 fF"),
    nmos("M56", "EARLY", "QAB", GND, "0.5u", "0.13u", note="drives about 10 fF"),
    pmos("M57", "LATE", "QBB", VDD, "1u", "0.13u", note="balances the load on QAB"),
    nmos("M58", "LATE", "QBB", GND, "0.5u", "0.13u", note="balances the load on QAB"),
    pmos("M59", "DONE", "QAB", VDD, "1u", "0.13u", note="NAND2 p, drives about 10 fF"),
    pmos("M60", "DONE", "QBB", VDD, "1u", "0.13u", note="NAND2 p, drives about 10 fF"),
    nmos("M61", "DONE", "QAB", "DN1", "1u", "0.13u", note="NAND2 n, series"),
    nmos("M62", "DN1", "QBB", GND, "1u", "0.13u", note="NAND2 n, series"),
]

INTERNAL = ["AMP_TAIL", "AMP_A", "AMP_B", "AMP2_TAIL", "AMP2_A", "AMP2_B", "W1", "LATCH_CLOCK",
            "W3", "CLOSED", "TAIL", "DA", "DB", "OA", "OB", "HA", "HB", "SA1", "SA2", "SETA",
            "SB1", "SB2", "SETB", "QA1", "QA", "QAB1", "QAB", "QB1", "QB", "QBB1", "QBB",
            "LATE", "DN1"]
loads = ([wire(f"CW{index}", net, "0.5f") for index, net in enumerate(INTERNAL, start=1)]
         + [wire(f"CW{len(INTERNAL) + index}", net, "1f")
            for index, net in enumerate(["EARLY", "DONE"], start=1)])

if __name__ == "__main__":
    sections = [("Preamplifier", preamp), ("Latch clock and deadline", window), ("StrongARM latch", latch),
                ("Resolution detector", detector), ("Result latches", results), ("Outputs", outputs),
                ("Estimated wire loads", loads)]
    main("comparator", "preamplified StrongARM comparator with result latches", PORTS, sections,
          "comparator.py")
