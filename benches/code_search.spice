* the code whose VREF lies nearest 1.00 V at search_temp, left selected in best
* reset brings back the deck's own .temp, so the temperature is set again after each one
.control
let best = 8
let error = 1
let n = 0
while n < 16
  alterparam code = $&n
  reset
  option temp=$search_temp
  op
  if abs(v(vref) - 1) < error
    let error = abs(v(vref) - 1)
    let best = n
  end
  let n = n + 1
end
alterparam code = $&best
reset
option temp=$search_temp
.endc
