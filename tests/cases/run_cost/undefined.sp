an instance of a subcircuit that no file defines
X1 A B VDD 0 nowhere
.end
