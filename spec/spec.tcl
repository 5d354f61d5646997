# DRAFT
row f_osc_hz {figure "f_osc, 25-stage ring" brief "100–600 MHz" unit Hz applies "draft" reason "draft"
  limits {sky130A {min 100e6 max 600e6} ihp-sg13g2 {min 100e6 max 600e6}}}
