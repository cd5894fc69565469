cd /project && bash -e -o pipefail -c 'python3 -m penrix.twotone'
