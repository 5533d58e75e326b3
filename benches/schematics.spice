* Every block's schematic, so that a deck runs in any configuration. signoff drops the
* copies of the cells that a configuration supplies, drawn or not.
.include $ROOT/spice/rf_mute.spice
.include $ROOT/spice/input_match.spice
.include $ROOT/spice/degeneration_coils.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/transconductor.spice
.include $ROOT/spice/switching_quad.spice
.include $ROOT/spice/loads.spice
.include $ROOT/spice/tail_bias.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/mixer_core.spice
.include $ROOT/spice/mixer.spice
.include $ROOT/spice/loads_iq.spice
.include $ROOT/spice/trim_dac_iq.spice
.include $ROOT/spice/wire_load.spice
.include $ROOT/spice/mixer_iq_core.spice
.include $ROOT/spice/mixer_iq.spice
