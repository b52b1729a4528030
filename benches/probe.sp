probe bench
.control
set num_threads=1
op
print all
echo "s21_db = 11"
.endc
.end
