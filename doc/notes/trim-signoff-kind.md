# Trim register sign-off configuration

The register's benches are three command benches with no corners (the testbench, the reset test, and the stock flow with its timing), so their configuration, `signoff/mustep_trim.toml`, needs a kind that runs command benches without a cell to simulate.

The first configuration was of kind analog, with the regulator's three corners. Every row stopped with "bench logic_bench needs cell, the cell that it measures". With a `[[cell]]` that held only the register's RTL, the row then failed with "mustep_trim has no layout yet; not measured", because kind analog judges drawn and extracted cells. Kind models with `models.no_liberty` runs command benches with no cell and judges their rows as printed, so the configuration is of that kind, with the same three corners. Its liberty, logic, arcs and reference checks have nothing to judge and read N/A.
