* touchstone, one matrix row per line
echo "! hurpi, ngspice .sp, ports ant tx rx" > hurpi.s3p
echo "# HZ S RI R 50" >> hurpi.s3p
let points = length(frequency)
let index = 0
while index < points
  let f = real(frequency[index])
  let a = real(S_1_1[index])
  let b = imag(S_1_1[index])
  let c = real(S_1_2[index])
  let d = imag(S_1_2[index])
  let e = real(S_1_3[index])
  let g = imag(S_1_3[index])
  echo "$&f $&a $&b $&c $&d $&e $&g" >> hurpi.s3p
  let a = real(S_2_1[index])
  let b = imag(S_2_1[index])
  let c = real(S_2_2[index])
  let d = imag(S_2_2[index])
  let e = real(S_2_3[index])
  let g = imag(S_2_3[index])
  echo "$&a $&b $&c $&d $&e $&g" >> hurpi.s3p
  let a = real(S_3_1[index])
  let b = imag(S_3_1[index])
  let c = real(S_3_2[index])
  let d = imag(S_3_2[index])
  let e = real(S_3_3[index])
  let g = imag(S_3_3[index])
  echo "$&a $&b $&c $&d $&e $&g" >> hurpi.s3p
  let index = index + 1
end
