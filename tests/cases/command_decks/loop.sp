looping deck
.include tests/cases/command_decks/loop.sp
