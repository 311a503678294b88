printed values between gmin stepping notes
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.option noopiter
.control
let k = 0
while k lt 150
  op
  let value_long_name_to_fill_the_buffer = 0.123456789 + k
  print value_long_name_to_fill_the_buffer
  let k = k + 1
end
.endc
.end
