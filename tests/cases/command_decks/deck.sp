title of the case deck
.include tests/cases/command_decks/parent.sp
.include tests/cases/command_decks/leaf.sp
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_cosim.vvp"]
.param code=512
.end
