* the dac bench's sweep and measures: index i has floor(i/8) unary cells on and bits 0 to 2 of
* i xor (i >> 1), so its level is put back in code order, then span_mv, step_mv and step_min_mv
.control
save v(outp) v(outn)
dc vcode 0 63 1
let vod = v(outp)-v(outn)
let points = length(vod)
if points ne 64
  echo "Error: the code sweep gave $&points points instead of 64"
else
  let level = vector(64)
  let i = 0
  while i lt 64
    let code = 8*floor(i/8)
    let k = 0
    while k lt 3
      let bit = floor(i/2^k)+floor(i/2^(k+1))
      let code = code + 2^k*(bit-2*floor(bit/2))
      let k = k + 1
    end
    let level[code] = vod[i]/2
    let i = i + 1
  end
  let steps = vector(63)
  let c = 0
  while c lt 63
    let steps[c] = level[c+1]-level[c]
    let c = c + 1
  end
  let mid = (level[31]+level[32])/2
  let up = level[63]-mid
  let down = mid-level[0]
  let span = up
  if down lt up
    let span = down
  end
  let span_mv = span*1e3
  let step_mv = vecmax(steps)*1e3
  let step_min_mv = vecmin(steps)*1e3
  echo "span_mv = $&span_mv"
  echo "step_mv = $&step_mv"
  echo "step_min_mv = $&step_min_mv"
  wrdata dac_levels.txt level
end
rusage time
.endc
