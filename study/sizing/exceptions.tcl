# one row per device sized away from the uniform ratio:
# {cell device width_um failing_case}
set exceptions {
    {DFF_SP18_X1 M3 2.52 "rising-edge race with a 1.5 ns clock edge under mismatch at sf_mm, -40 C and 1.6 V: 4 of 30 samples lose it at 2.16 um, none at 2.52 um"}
    {DFF_SP18_X1 M4 2.52 "the same case, the other half of the NAND pull-down"}
}
