* BIT OF A UNIT CODE
.func trim_bit(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit + 1))}
