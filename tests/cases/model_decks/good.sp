Seiga model bench runner test: 1 V across 2 kohm
V1 a 0 1
R1 a 0 2k
.control
op
let current = -i(v1)
echo "current $&current" > good.txt
.endc
.end
