placeholder
.param x=1
.control
echo "gain_db = 1"
.endc
.end
