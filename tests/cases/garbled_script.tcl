# A Magic script with an unbalanced brace.
puts "this line never closes {
