from hatchsize.cli import main

raise SystemExit(main())
