# ==============================================================================
# registers.py                Register reset values shared by RTL and benches
# ==============================================================================

# Reset values
# The RTL includes rtl/gamrel_reset.svh, which gamrel/reset_table.py writes
# from this table; every bench takes its codes from here.
RESET = {
    "frac_mode":     1,
    "nint":          29,
    "frac":          0x800000,
    "hold":          0,
    "bank_override": 0,
    "bring_up":      0,
    "vg":            2,        # 0.59 V gate, the code every bench runs
    "vb":            2,        # 0.12 V body
    "vg_kick":       10,       # 0.97 V gate, the vco bench's start-up run
    "vb_kick":       7,        # 0.42 V body
    "pump_code":     2,
    "pump_auto":     1,
    "bank":          16,
    "gain":          1515,     # drawn DTC (extracted) at tt, 9.3 fixed point
    "ratio":         236,      # drawn DTC (extracted), trained at tt, 6.3 fixed point
    "lms_step":      1,
    "trim":          16,
    "search_log2":   8,
    "verify_log2":   9,
}
