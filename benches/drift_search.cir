* the start-up search of one part on its quiet level: four steps of two decisions each
.include benches/drift_comparator.inc

* vcm, vz and code come from the bench

.control
set num_threads=1
save v(q) v(vdd)

* A step applies the trial with the bit under test clear and every lower bit set, and counts as zero
* only when both of its decisions, at 5 and 9 ns, are zero. Each trial starts from its own operating
* point, so it needs none of the settling that a code step needs in the logic.
let result = 0
let bit = 8
while bit > 0.5
  let trial = result + bit - 1
  alterparam code = $&trial
  reset
  tran 10p 13n
  let half = v(vdd)[0]/2
  meas tran first find v(q) at=8.9n
  meas tran second find v(q) at=12.9n
  if first > half
    let result = result + bit
  else
    if second > half
      let result = result + bit
    end
  end
  echo "trial $&trial first $&first second $&second"
  setplot const
  destroy all
  let bit = bit/2
end
echo "lowest zero code = $&result"
.endc
