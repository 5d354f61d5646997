# DRAFT
row f_osc_hz {figure "f_osc, 25-stage ring" brief "100–600 MHz" unit Hz applies "draft" reason "draft"
  limits {sky130A {min 100e6 max 600e6} ihp-sg13g2 {min 100e6 max 600e6}}}
row i_enabled_a {figure "Enabled current per ring" brief "≤ 150 µA" unit A applies "draft" reason "draft"
  limits {sky130A {min {} max 150e-6} ihp-sg13g2 {min {} max 150e-6}}}
row i_idle_a {figure "Idle leakage per ring at 27 °C" brief "≤ 2 nA" unit A applies "draft" reason "draft"
  limits {sky130A {min {} max 2e-9} ihp-sg13g2 {min {} max 2e-9}}}
