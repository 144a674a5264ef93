.subckt bioquad inp inn outp outn vcm trim0 trim1 trim2 trim3 lowband test pd tmout vdd vss
*.PININFO inp:I inn:I outp:O outn:O vcm:I trim0:I trim1:I trim2:I trim3:I lowband:I test:I pd:I tmout:O vdd:B vss:B
xloop inp inn outp outn vcm trim0 trim1 trim2 trim3 lowband test pd tmout ldx ldx ldy ldy vdd vss bioquad_loops
.ends bioquad
