# one row per device sized away from the uniform ratio:
# {cell device width_um failing_case}
set exceptions {
}
