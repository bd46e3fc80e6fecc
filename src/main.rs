use clap::Parser;

#[derive(Parser)]
#[command(name = "kalvt", version, about = "Sign-off timing views for the sg13g2 sequential cells")]
struct Arguments {}

fn main() {
    Arguments::parse();
}
