# A stand-in lab that ends normally (its verdicts are planted by the test).
puts "a stand-in lab"
puts "FAIL LIMIT: a line that looks like a named failure, printed by a lab that then exits 0"
exit 0
