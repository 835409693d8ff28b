* The chip-side fixture with the logic in d_cosim

.include $ROOT/circuits/sar_ctrl_cosim.spice
.include $ROOT/benches/fixture_chip.spice
