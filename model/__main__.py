import sys

from model.figures import main

sys.exit(main(sys.argv[1:]))
