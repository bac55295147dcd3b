# ==============================================================================
# harness.test.tcl   tolerances of the test driver
# ==============================================================================

# Relative tolerance, the tolerance included, in farads as in ohms
check  harness_close_to_ohms   {list [close_to 800.0007 800 1e-6] [close_to 800.0009 800 1e-6]} {1 0}
check  harness_close_to_farads {list [close_to 8.762e-12 8.762e-12] [close_to 17.524e-12 8.762e-12]} {1 0}
check  harness_close_to_below  {list [close_to 7.9999993e-12 8e-12 1e-7] [close_to 7.999999e-12 8e-12 1e-7]} {1 0}
check  harness_close_to_zero   {list [close_to 0.0 0.0] [close_to 1e-30 0.0]} {1 0}

# Relative tolerance, the tolerance excluded
check  harness_within          {list [within 1.0099 1.0 0.01] [within 1.01 1.0 0.01] [within 2e-15 1e-15 0.01]} {1 0 0}
