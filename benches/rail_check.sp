* Refuse a false operating point
* The bench sets sourcep and sourcen to the gm stage's pair sources before this runs.
if vecmax(abs(sourcep)) > vecmax(v(vdd)) or vecmax(abs(sourcen)) > vecmax(v(vdd))
  echo "error: the gm stage operating point lies outside the rails"
  quit
end
