fn main() {
    println!("kalvt");
}
