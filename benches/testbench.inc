.include benches/code.inc
.include benches/chain.inc
