* device models: bodies the flattener must not enter
  .subckt npn c b e bn
  q1 c b e bn qmodel area={weird expression here}
  xbad c b nothing_defined_anywhere
  .ends npn
