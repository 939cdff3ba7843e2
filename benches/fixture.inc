* Testbench around the top level
.include spice/tia_top.spice
.include benches/fixture_sources.inc
