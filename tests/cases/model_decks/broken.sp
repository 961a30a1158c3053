Seiga model bench runner test: a missing subcircuit
V1 a 0 1
X1 a 0 nothing
.control
op
echo "current 1" > broken.txt
.endc
.end
